# ------------------------------------------------------------------------------
# tt.limits.toml: one typical corner for the check's own tests
# ------------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "unused"
figure = "unused.value"
max    = 1
