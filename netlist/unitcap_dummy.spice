* ------------------------------------------------------------------------------
* unitcap_dummy.spice: dummy MIM unit with tied plates
* ------------------------------------------------------------------------------

.subckt unitcap_dummy dummy
XC1 dummy dummy sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
.ends unitcap_dummy
