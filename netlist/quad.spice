* ------------------------------------------------------------------------------
* quad.spice: common-centroid PMOS input quad, hand-written schematic
* ------------------------------------------------------------------------------

.subckt quad da db ga gb s nw
XA1 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XA2 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XA3 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XA4 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XB1 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XB2 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XB3 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XB4 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
.ends quad
