v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=IB_FDDA}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=IB_OTA1}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=IB_OTA2}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=IB_SINK}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=VCM_IN}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=VCM_OUT}
C {devices/ipin.sym} -400 -260 0 0 {name=p10 lab=VREFP}
C {devices/ipin.sym} -400 -240 0 0 {name=p11 lab=VREFN}
C {devices/iopin.sym} -400 -220 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB0 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {same unit as rref, 50 kohm in all} 30 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RB1 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RB2 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RB3 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=RB4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RB4 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=RB4}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=RB5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RB5 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=RB5}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=RB6}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RB6 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=RB6}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=RB7}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RB7 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=RB7}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=RB8}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB8 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=RB8}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=RB9}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=RB9 W=5.73 L=89 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l28 sig_type=std_logic lab=RB9}
C {devices/lab_pin.sym} 260 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MA L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 540 200 0 1 {name=l34 sig_type=std_logic lab=TL}
T {v-to-i amplifier} 550 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MB L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 760 200 0 0 {name=l36 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 800 200 0 1 {name=l38 sig_type=std_logic lab=TL}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MLA L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l39 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MLB L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {low vgs, y sits near vb at ff_hot} 1330 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CC W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l47 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {dominant pole, 1 pF} 1590 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1820 200 0 0 {name=MF L=0.9 W=10 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l49 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l50 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l51 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {native follower, leaves y headroom under the tail} 1850 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPD L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l53 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {master, 10 uA, wide enough for ss_cold with pg above vb} 30 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MPTL L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l57 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 240 400 0 0 {name=l58 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {amplifier tail} 290 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MPO1 L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 1 {name=l61 sig_type=std_logic lab=IB_FDDA}
C {devices/lab_pin.sym} 500 400 0 0 {name=l62 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 540 370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {outputs, 10 uA each} 550 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MPO2 L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 1 {name=l65 sig_type=std_logic lab=IB_OTA1}
C {devices/lab_pin.sym} 760 400 0 0 {name=l66 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 800 370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=MPO3 L=8 W=22.4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l69 sig_type=std_logic lab=IB_OTA2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l70 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {7 uA, second integrator} 1070 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=MPO4 L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l73 sig_type=std_logic lab=IB_SINK}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l74 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 400 0 0 {name=MPS L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l77 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l78 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {start-up sense, 2.5 uA} 1590 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MNB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l82 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l85 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {weak pull-up, well under 1 uA} 30 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l89 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 240 600 0 0 {name=l90 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {holds su low once biased} 290 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l93 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 500 600 0 0 {name=l94 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 540 630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {kicks the mirror on} 550 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 600 0 0 {name=CW1 value=30f}
C {devices/lab_pin.sym} 780 570 0 0 {name=l97 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 780 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load estimate, bias bus} 810 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 600 0 0 {name=CW2 value=10f}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l99 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire load estimate} 1070 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 600 0 0 {name=CW3 value=10f}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l101 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire load estimate} 1330 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RDI0 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l104 sig_type=std_logic lab=DI1}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {vcm_in at 0.65 vdd, 20 units of 2.7 kohm, about 33 uA} 1590 645 0 0 0.2 0.2 {}
T {12 kohm thevenin brings 20.8 pF of plates from vss to within 15 mV in four resets} 1590 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 600 0 0 {name=RDI1 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l106 sig_type=std_logic lab=DI1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l107 sig_type=std_logic lab=DI2}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RDI2 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l109 sig_type=std_logic lab=DI2}
C {devices/lab_pin.sym} 0 830 0 0 {name=l110 sig_type=std_logic lab=DI3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=RDI3 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l112 sig_type=std_logic lab=DI3}
C {devices/lab_pin.sym} 260 830 0 0 {name=l113 sig_type=std_logic lab=DI4}
C {devices/lab_pin.sym} 240 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 800 0 0 {name=RDI4 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l115 sig_type=std_logic lab=DI4}
C {devices/lab_pin.sym} 520 830 0 0 {name=l116 sig_type=std_logic lab=DI5}
C {devices/lab_pin.sym} 500 800 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 800 0 0 {name=RDI5 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l118 sig_type=std_logic lab=DI5}
C {devices/lab_pin.sym} 780 830 0 0 {name=l119 sig_type=std_logic lab=DI6}
C {devices/lab_pin.sym} 760 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=RDI6 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l121 sig_type=std_logic lab=DI6}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l122 sig_type=std_logic lab=VCM_IN}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 800 0 0 {name=RDI7 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l124 sig_type=std_logic lab=VCM_IN}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l125 sig_type=std_logic lab=DI8}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 800 0 0 {name=RDI8 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 770 0 0 {name=l127 sig_type=std_logic lab=DI8}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l128 sig_type=std_logic lab=DI9}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=RDI9 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l130 sig_type=std_logic lab=DI9}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l131 sig_type=std_logic lab=DI10}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RDI10 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l133 sig_type=std_logic lab=DI10}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l134 sig_type=std_logic lab=DI11}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1000 0 0 {name=RDI11 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 0 {name=l136 sig_type=std_logic lab=DI11}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l137 sig_type=std_logic lab=DI12}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1000 0 0 {name=RDI12 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l139 sig_type=std_logic lab=DI12}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l140 sig_type=std_logic lab=DI13}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1000 0 0 {name=RDI13 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l142 sig_type=std_logic lab=DI13}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l143 sig_type=std_logic lab=DI14}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=RDI14 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 0 {name=l145 sig_type=std_logic lab=DI14}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=l146 sig_type=std_logic lab=DI15}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1000 0 0 {name=RDI15 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l148 sig_type=std_logic lab=DI15}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l149 sig_type=std_logic lab=DI16}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 1000 0 0 {name=RDI16 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 970 0 0 {name=l151 sig_type=std_logic lab=DI16}
C {devices/lab_pin.sym} 1560 1030 0 0 {name=l152 sig_type=std_logic lab=DI17}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 1000 0 0 {name=RDI17 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l154 sig_type=std_logic lab=DI17}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l155 sig_type=std_logic lab=DI18}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RDI18 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l157 sig_type=std_logic lab=DI18}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l158 sig_type=std_logic lab=DI19}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1200 0 0 {name=RDI19 W=2.85 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l160 sig_type=std_logic lab=DI19}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RDO0 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l163 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l164 sig_type=std_logic lab=DO1}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {vcm_out midway between vrefp and vrefn, about 2 uA} 550 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1200 0 0 {name=RDO1 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l166 sig_type=std_logic lab=DO1}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l167 sig_type=std_logic lab=DO2}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=RDO2 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l169 sig_type=std_logic lab=DO2}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l170 sig_type=std_logic lab=DO3}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1200 0 0 {name=RDO3 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l172 sig_type=std_logic lab=DO3}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l173 sig_type=std_logic lab=DO4}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 1200 0 0 {name=RDO4 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l175 sig_type=std_logic lab=DO4}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l176 sig_type=std_logic lab=DO5}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 1200 0 0 {name=RDO5 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l178 sig_type=std_logic lab=DO5}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l179 sig_type=std_logic lab=DO6}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RDO6 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l181 sig_type=std_logic lab=DO6}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l182 sig_type=std_logic lab=DO7}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1400 0 0 {name=RDO7 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l184 sig_type=std_logic lab=DO7}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l185 sig_type=std_logic lab=DO8}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1400 0 0 {name=RDO8 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l187 sig_type=std_logic lab=DO8}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l188 sig_type=std_logic lab=DO9}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1400 0 0 {name=RDO9 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l190 sig_type=std_logic lab=DO9}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l191 sig_type=std_logic lab=VCM_OUT}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1400 0 0 {name=RDO10 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l193 sig_type=std_logic lab=VCM_OUT}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l194 sig_type=std_logic lab=DO11}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1400 0 0 {name=RDO11 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l196 sig_type=std_logic lab=DO11}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l197 sig_type=std_logic lab=DO12}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 1400 0 0 {name=RDO12 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 1370 0 0 {name=l199 sig_type=std_logic lab=DO12}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l200 sig_type=std_logic lab=DO13}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 1400 0 0 {name=RDO13 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l202 sig_type=std_logic lab=DO13}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l203 sig_type=std_logic lab=DO14}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RDO14 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l205 sig_type=std_logic lab=DO14}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l206 sig_type=std_logic lab=DO15}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1600 0 0 {name=RDO15 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l208 sig_type=std_logic lab=DO15}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l209 sig_type=std_logic lab=DO16}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1600 0 0 {name=RDO16 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l211 sig_type=std_logic lab=DO16}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l212 sig_type=std_logic lab=DO17}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1600 0 0 {name=RDO17 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l214 sig_type=std_logic lab=DO17}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l215 sig_type=std_logic lab=DO18}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1600 0 0 {name=RDO18 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l217 sig_type=std_logic lab=DO18}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=l218 sig_type=std_logic lab=DO19}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1600 0 0 {name=RDO19 W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l220 sig_type=std_logic lab=DO19}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l221 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1600 0 0 {name=CDI W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1570 0 0 {name=l223 sig_type=std_logic lab=VCM_IN}
C {devices/lab_pin.sym} 1560 1630 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {decoupling, 20 pF} 1590 1645 0 0 0.2 0.2 {}
T {holds the reset switch kicks near 5 mV} 1590 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1600 0 0 {name=CDO W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l225 sig_type=std_logic lab=VCM_OUT}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {decoupling, 5 pF} 1850 1645 0 0 0.2 0.2 {}
