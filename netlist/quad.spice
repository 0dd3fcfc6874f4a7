* ------------------------------------------------------------------------------
* quad.spice: common-centroid PMOS input quad, hand-written schematic
* ------------------------------------------------------------------------------

.subckt quad da db ga gb s nw
XA1 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4 da ga s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 db gb s nw sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends quad
