# ------------------------------------------------------------------------------
# garbled.limits.toml: a corner line that cannot be read
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = tt
vdd     = 1.2
temp    = 27
