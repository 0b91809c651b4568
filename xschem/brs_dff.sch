v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -580 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=RB}
C {devices/opin.sym} -600 -540 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=VSS}
T {Positive-edge D flip-flop with active-low reset. Master and slave nodes carry 32 fF so that a weak keeper cannot move them within one time step: a kit flip-flop, whose inner nodes have no junction capacitance, flipped away from its clock edges in long transients.} -600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clock inverters, minimum length} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=ckd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=ckb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l13 lab=ckd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 120 0 0 {name=l15 lab=ckb}
C {devices/lab_pin.sym} 220 120 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=r}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=RB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
T {reset, active high inside} 430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l21 lab=r}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 120 0 0 {name=l23 lab=RB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=D}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {master gate, open while CK is low; 30x the keeper} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 lab=m}
C {devices/lab_pin.sym} 220 370 0 1 {name=l30 lab=D}
C {devices/lab_pin.sym} 180 400 0 0 {name=l31 lab=ckd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=XC1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 400 430 0 0 {name=l34 lab=VSS}
T {32 fF master node} 430 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l35 lab=mb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l37 lab=m}
C {devices/lab_pin.sym} 620 400 0 1 {name=l38 lab=VDD}
T {mb = NAND(m, RB)} 630 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l39 lab=mb}
C {devices/lab_pin.sym} 820 370 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l41 lab=RB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l43 lab=mb}
C {devices/lab_pin.sym} 620 550 0 1 {name=l44 lab=x1}
C {devices/lab_pin.sym} 580 520 0 0 {name=l45 lab=m}
C {devices/lab_pin.sym} 620 520 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 620 670 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 580 640 0 0 {name=l49 lab=RB}
C {devices/lab_pin.sym} 620 640 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M13 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l51 lab=m}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l53 lab=mb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l54 lab=VDD}
T {weak master keeper, L = 4 um} 1030 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l55 lab=m}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 980 520 0 0 {name=l57 lab=mb}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l59 lab=s}
C {devices/lab_pin.sym} 20 830 0 1 {name=l60 lab=mb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l61 lab=ckd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l62 lab=VSS}
T {slave gate, open while CK is high} 30 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l63 lab=s}
C {devices/lab_pin.sym} 220 770 0 1 {name=l64 lab=mb}
C {devices/lab_pin.sym} 180 800 0 0 {name=l65 lab=ckb}
C {devices/lab_pin.sym} 220 800 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=XC2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l67 lab=s}
C {devices/lab_pin.sym} 400 830 0 0 {name=l68 lab=VSS}
T {32 fF slave node} 430 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l69 lab=y}
C {devices/lab_pin.sym} 620 770 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 620 800 0 1 {name=l72 lab=VDD}
T {Q = NOR(s, r)} 630 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 620 890 0 1 {name=l74 lab=y}
C {devices/lab_pin.sym} 580 920 0 0 {name=l75 lab=r}
C {devices/lab_pin.sym} 620 920 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 820 830 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l79 lab=s}
C {devices/lab_pin.sym} 820 800 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 920 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 890 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 820 950 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 780 920 0 0 {name=l83 lab=r}
C {devices/lab_pin.sym} 820 920 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M21 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l85 lab=s}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l88 lab=VDD}
T {weak slave keeper, L = 4 um} 1030 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=M22 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l89 lab=s}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 980 920 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l92 lab=VSS}
