.subckt stress_leaf A Y VGND VPWR
X0 Y a_27_47# VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
X1 a_27_47# A VPWR
* a comment inside a continued line
+ VPWR sky130_fd_pr__pfet_01v8_hvt w = 1 l=0.15
+ ad='int((nf+1)/2) * w / nf * 0.29' nf=1
.ends stress_leaf

.subckt stress_block IN OUT VDD
xinner IN OUT 0 VDD stress_leaf
xmid IN mid gnd VDD stress_leaf $ second leaf on an internal net
.ends
