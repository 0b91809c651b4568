v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ISNK}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=IREF}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=SINK_EN}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VRAIL}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RREF0 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {rref unit, 5 kohm} 30 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RREF1 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RREF2 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=RR3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RREF3 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=RR3}
C {devices/lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=RR4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RREF4 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=RR4}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=RR5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RREF5 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=RR5}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=RR6}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RREF6 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=RR6}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=RR7}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RREF7 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=RR7}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=RR8}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RREF8 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=RR8}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=RR9}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=RREF9 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l28 sig_type=std_logic lab=RR9}
C {devices/lab_pin.sym} 260 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RS[199:0] W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l31 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 520 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {rs, 200 units of rref in parallel} 550 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MBN L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l34 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 760 200 0 0 {name=l35 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 800 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {bias diode, 10 uA} 810 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MBT L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l38 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l39 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l40 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {tail reference} 1070 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MEN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l42 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l43 sig_type=std_logic lab=SINK_EN}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {enable} 1330 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=MPTD L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l46 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l47 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 200 0 0 {name=MPT L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l50 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l51 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {tail, 10 uA} 1850 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M1A L=10 W=200 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l54 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l55 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 370 0 1 {name=l56 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {pair, 2000 um2 for 0.35 mV, lvt for headroom at ss_cold; bodies on vdd keep iref off the tail} 30 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=M1B L=10 W=200 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 240 400 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 370 0 1 {name=l60 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 400 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MLA L=10 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l62 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 500 400 0 0 {name=l63 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 540 430 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 400 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {load, wide for low vgs at ff_hot, 400 um2 for matching} 550 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MLB L=10 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l66 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 400 0 0 {name=l67 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 800 430 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 400 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M2 L=10 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l70 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {gate driver, 20 uA at the load density so x sits at xa} 1070 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=M2C L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l74 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l76 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {shields xm2 from the rail-powered gate node} 1330 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CC W=64 L=64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l78 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l79 sig_type=std_logic lab=XZ}
T {miller, 8 pF} 1590 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 400 0 0 {name=RZ W=1.41 L=40 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l80 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l81 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {zero, about 9 kohm} 1850 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBR L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l83 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l84 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {rail reference, 5 uA} 30 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 600 0 0 {name=MER L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l87 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 240 600 0 0 {name=l88 sig_type=std_logic lab=SINK_EN}
C {devices/lab_pin.sym} 280 630 0 1 {name=l89 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} 280 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {enable, shields the 1.8 V mirror} 290 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MPRD L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l91 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 500 600 0 0 {name=l92 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 540 570 0 1 {name=l93 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 540 600 0 1 {name=l94 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 600 0 0 {name=MP2 L=4 W=16 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 1 {name=l95 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 760 600 0 0 {name=l96 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 800 570 0 1 {name=l97 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 800 600 0 1 {name=l98 sig_type=std_logic lab=VRAIL}
T {driver load, 20 uA} 810 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 600 0 0 {name=MPC L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l99 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l100 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l101 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l102 sig_type=std_logic lab=VRAIL}
T {cascode bias, 5 uA} 1070 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 600 0 0 {name=MCA L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l103 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l104 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l105 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l106 sig_type=std_logic lab=VC1}
T {cascode replica} 1330 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 600 0 0 {name=MCB L=6 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l107 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l108 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {output replica at 3x density, sets vds margin} 1590 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 600 0 0 {name=MOUT L=0.5 W=1000 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l111 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l112 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l113 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l114 sig_type=std_logic lab=RS}
T {output, body on source in its own p-well} 1850 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MCAS L=0.5 W=1000 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l115 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l116 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l117 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 20 800 0 1 {name=l118 sig_type=std_logic lab=DC}
T {cascode, body on source} 30 845 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 800 0 0 {name=XINV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 800 0 0 {name=l119 sig_type=std_logic lab=SINK_EN}
C {devices/lab_pin.sym} 300 800 0 1 {name=l120 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MOFF1 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l121 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 500 800 0 0 {name=l122 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 830 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {off, gate to vss} 550 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 800 0 0 {name=MOFF2 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l125 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 760 800 0 0 {name=l126 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 800 830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=RPD W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l129 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {holds the gate low without vdd, about 1 Mohm} 1070 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 800 0 0 {name=CW1 value=50f}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l132 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {wire load estimate} 1330 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 800 0 0 {name=CW2 value=20f}
C {devices/lab_pin.sym} 1560 770 0 0 {name=l134 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {wire load estimate} 1590 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 800 0 0 {name=CW3 value=100f}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l136 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {wire load estimate, rs array} 1850 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CIREF W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l138 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {iref decoupling, 20 pF} 30 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1000 0 0 {name=CW4 value=50f}
C {devices/lab_pin.sym} 260 970 0 0 {name=l140 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {wire load estimate} 290 1045 0 0 0.2 0.2 {}
