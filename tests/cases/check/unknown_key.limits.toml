# ------------------------------------------------------------------------------
# unknown_key.limits.toml: a corner key the reader does not know
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
vbb     = 0
