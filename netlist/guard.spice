* ------------------------------------------------------------------------------
* guard.spice: guard-ring segment, substrate tap only
* ------------------------------------------------------------------------------

.subckt guard vss
.ends guard
