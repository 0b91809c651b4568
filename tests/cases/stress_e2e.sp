* resistors stand in for the kit devices, so that the deck runs without the kit libraries
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends

* 2.5 V for 0.5 ns on an internal net at 10 ns
.subckt stress_leaf A Y VGND VPWR
vint a_27_47# VGND pwl(0 1.2 10n 1.2 10.05n 2.5 10.55n 2.5 10.6n 1.2)
xn a_27_47# A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1
+ l=0.15
.ends stress_leaf

.subckt stress_block IN OUT VDD
xinner IN OUT 0 VDD stress_leaf
.ends

* IN 2.1 V below VDD for 3 ns from 20 ns
vdd vdd 0 1.8
vin in 0 pwl(0 0.9 20n 0.9 20.1n -0.3 23.1n -0.3 23.2n 0.9)
rout out 0 1k
xdut in out vdd stress_block
