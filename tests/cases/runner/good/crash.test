# ------------------------------------------------------------------------------
# crash.test: exits before its summary
# ------------------------------------------------------------------------------

exit 3
