# ------------------------------------------------------------------------------
# no_corner.limits.toml: rows without corners
# ------------------------------------------------------------------------------

[[spec]]
name   = "unused"
figure = "unused.value"
max    = 1
