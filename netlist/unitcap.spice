* ------------------------------------------------------------------------------
* unitcap.spice: MIM unit capacitor schematic
* ------------------------------------------------------------------------------

.subckt unitcap top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
.ends unitcap
