v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -580 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VRAIL}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VSS}
T {input, high turns the rail switch on} 0 -60 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=INB}
T {pull-downs, 1.8 V drive on 5 V devices} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
T {wins against a fully-on pull-up at ff_hot and 5.5 V} 30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=M2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 300 200 0 0 {name=l8 lab=INB}
C {devices/lab_pin.sym} 340 230 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l10 lab=VSS}
T {cross-coupled pull-ups} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M3 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=VRAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l14 lab=VRAIL}
T {weak, so each side flips at 1.62 V and 3.0 V} 30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 400 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l15 lab=B}
C {devices/lab_pin.sym} 300 400 0 0 {name=l16 lab=A}
C {devices/lab_pin.sym} 340 370 0 1 {name=l17 lab=VRAIL}
C {devices/lab_pin.sym} 340 400 0 1 {name=l18 lab=VRAIL}
T {gate driver from B, so turn-off is the fast edge} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=GATE}
C {devices/lab_pin.sym} -20 600 0 0 {name=l20 lab=B}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=VRAIL}
C {devices/lab_pin.sym} 20 600 0 1 {name=l22 lab=VRAIL}
T {small, the switch gate is about 40 fF} 30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 600 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l23 lab=GATE}
C {devices/lab_pin.sym} 300 600 0 0 {name=l24 lab=B}
C {devices/lab_pin.sym} 340 630 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 340 600 0 1 {name=l26 lab=VSS}
T {power-up state, switch off} 0 740 0 0 0.25 0.25 {}
T {With VDD absent both pull-downs are off. A is coupled to the rail and B to VSS, which outweighs the driver gate that couples B to the rail, so the latch comes up with the switch off.} 0 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=XC1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l27 lab=A}
C {devices/lab_pin.sym} 0 830 0 0 {name=l28 lab=VRAIL}
T {18 fF, several times the driver gate on B} 30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 800 0 0 {name=XC2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l29 lab=B}
C {devices/lab_pin.sym} 320 830 0 0 {name=l30 lab=VSS}
T {wire-load estimates} 0 940 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l31 lab=A}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 160 1000 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 160 970 0 0 {name=l33 lab=B}
C {devices/lab_pin.sym} 160 1030 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 320 1000 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 320 970 0 0 {name=l35 lab=INB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l36 lab=VSS}
