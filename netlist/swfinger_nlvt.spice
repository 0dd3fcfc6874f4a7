* ------------------------------------------------------------------------------
* swfinger_nlvt.spice: lvt NMOS switch finger, hand-written schematic
* ------------------------------------------------------------------------------

.subckt swfinger_nlvt d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends swfinger_nlvt
