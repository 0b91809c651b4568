v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=CHOP}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=CHOPB}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=VCM_OUT}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=IBN}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 10 uA unit} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=8 W=256 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=TS}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IBN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {signal tail, 8 units} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M43 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=TS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=NCM}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {cmfb share of the tail, 2 to 5 uA} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 L=8 W=256 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=TF}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=IBN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {feedback tail, 8 units} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M44 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=TF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=NCM}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=8 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=CT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=IBN}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {cmfb tail, 1 unit} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M5 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=IBN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {half unit} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=PB2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l31 lab=IBN}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {half unit} 2140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=VCP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=IBN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {half unit} 40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M20 L=8 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 320 270 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 lab=PB}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=VDD}
T {fold reference, 5 uA at the fold source length} 340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M21 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l41 lab=PB2}
C {devices/lab_pin.sym} 620 270 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l43 lab=PB2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}
T {output stage reference, 5 uA} 640 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M22 L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l45 lab=VCP}
C {devices/lab_pin.sym} 920 270 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l47 lab=VCP}
C {devices/lab_pin.sym} 920 300 0 1 {name=l48 lab=VDD}
T {sets 0.6 to 0.8 V across the fold sources} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=1.5 W=260 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=F1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l50 lab=TS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l51 lab=INP}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=TS}
T {42 uA near weak inversion for noise, 390 um2 for offset at about 2 pF a side} 1240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 L=1.5 W=260 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 lab=F2}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l54 lab=TS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l55 lab=INN}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l56 lab=TS}
T {42 uA near weak inversion for noise, 390 um2 for offset at about 2 pF a side} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M12 L=1.5 W=260 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l58 lab=TF}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l59 lab=GFA}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l60 lab=TF}
T {identical to the signal pair} 1840 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M13 L=1.5 W=260 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l61 lab=F2}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l62 lab=TF}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l63 lab=GFB}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l64 lab=TF}
T {identical to the signal pair} 2140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=GFA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l66 lab=FBN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l67 lab=CHOP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {native, conducts near 0.9 V at ss_cold, wide for its thermal noise} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 600 0 0 {name=M15 L=0.5 W=8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l69 lab=GFB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l70 lab=FBP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l71 lab=CHOP}
C {devices/lab_pin.sym} 320 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 600 0 0 {name=M16 L=0.5 W=8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l73 lab=GFA}
C {devices/lab_pin.sym} 620 630 0 1 {name=l74 lab=FBP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l75 lab=CHOPB}
C {devices/lab_pin.sym} 620 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 600 0 0 {name=M17 L=0.5 W=8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l77 lab=GFB}
C {devices/lab_pin.sym} 920 630 0 1 {name=l78 lab=FBN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l79 lab=CHOPB}
C {devices/lab_pin.sym} 920 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M18 L=8 W=216 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l81 lab=F1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l83 lab=PB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l84 lab=VDD}
T {fold source, about 88 uA, long and large against its offset share} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M19 L=8 W=216 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l85 lab=F2}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l87 lab=PB}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l88 lab=VDD}
T {fold source, about 88 uA, long and large against its offset share} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M25 L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l89 lab=O1A}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l90 lab=F1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l91 lab=VCP}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l92 lab=F1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M26 L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l93 lab=O1B}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l94 lab=F2}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l95 lab=VCP}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 lab=O1A}
C {devices/lab_pin.sym} 20 930 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l99 lab=IBN}
C {devices/lab_pin.sym} 20 900 0 1 {name=l100 lab=VSS}
T {half unit, so its noise stays small} 40 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M9 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l101 lab=O1B}
C {devices/lab_pin.sym} 320 930 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 280 900 0 0 {name=l103 lab=IBN}
C {devices/lab_pin.sym} 320 900 0 1 {name=l104 lab=VSS}
T {half unit, so its noise stays small} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M27 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 620 930 0 1 {name=l106 lab=CT}
C {devices/lab_pin.sym} 580 900 0 0 {name=l107 lab=MID}
C {devices/lab_pin.sym} 620 900 0 1 {name=l108 lab=CT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=M28 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l109 lab=CMD}
C {devices/lab_pin.sym} 920 930 0 1 {name=l110 lab=CT}
C {devices/lab_pin.sym} 880 900 0 0 {name=l111 lab=VCM_OUT}
C {devices/lab_pin.sym} 920 900 0 1 {name=l112 lab=CT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l113 lab=NCM}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l115 lab=CMD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M23 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l117 lab=NCM}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l119 lab=NCM}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=M30 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l121 lab=CMD}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l123 lab=CMD}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l125 lab=G2P}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l126 lab=O1A}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l127 lab=CHOP}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l128 lab=VSS}
T {demodulator on the 0.7 V nodes, inside the miller loop} 2140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l129 lab=G2N}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l130 lab=O1B}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l131 lab=CHOP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l133 lab=G2N}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l134 lab=O1A}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l135 lab=CHOPB}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 lab=G2P}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l138 lab=O1B}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l139 lab=CHOPB}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M35 L=0.5 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l141 lab=OUTP}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l143 lab=G2P}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l144 lab=VSS}
T {sized for the 34 uA stage} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M36 L=0.5 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l145 lab=OUTN}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l147 lab=G2N}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M37 L=2 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l149 lab=OUTP}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l151 lab=PB2}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l152 lab=VDD}
T {about 34 uA} 1540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M38 L=2 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l153 lab=OUTN}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l155 lab=PB2}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l156 lab=VDD}
T {about 34 uA} 1840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=R1 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l157 lab=G2P}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l158 lab=ZP}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l159 lab=VSS}
T {nulling resistor near 1/gm of the output device} 2140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l160 lab=ZP}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l161 lab=OUTP}
T {scaled with the first-stage gm} 40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R2 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l162 lab=G2N}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l163 lab=ZN}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C2 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l165 lab=ZN}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l166 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R3 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l167 lab=FBP}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l168 lab=MID}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l169 lab=VSS}
T {unit resistor, nine per side above the taps} 940 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R4 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l170 lab=FBN}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l171 lab=MID}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1500 0 0 {name=R5 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l173 lab=FBP}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l174 lab=DP1}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=R6 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l176 lab=DP1}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l177 lab=DP2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=R7 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l179 lab=DP2}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l180 lab=DP3}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R8 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l182 lab=DP3}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l183 lab=DP4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=R9 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l185 lab=DP4}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l186 lab=DP5}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=R10 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l188 lab=DP5}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l189 lab=DP6}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=R11 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l191 lab=DP6}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l192 lab=DP7}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R12 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l194 lab=DP7}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l195 lab=DP8}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=R13 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l197 lab=DP8}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l198 lab=OUTP}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1800 0 0 {name=R14 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l200 lab=FBN}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l201 lab=DN1}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1800 0 0 {name=R15 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l203 lab=DN1}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l204 lab=DN2}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R16 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l206 lab=DN2}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l207 lab=DN3}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=R17 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2070 0 0 {name=l209 lab=DN3}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l210 lab=DN4}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=R18 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l212 lab=DN4}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l213 lab=DN5}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=R19 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 2070 0 0 {name=l215 lab=DN5}
C {devices/lab_pin.sym} 900 2130 0 0 {name=l216 lab=DN6}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R20 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l218 lab=DN6}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l219 lab=DN7}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2100 0 0 {name=R21 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l221 lab=DN7}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l222 lab=DN8}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 2100 0 0 {name=R22 W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l224 lab=DN8}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l225 lab=OUTN}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2100 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l227 lab=OUTP}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l228 lab=FBP}
T {cancels the feedback pair's gate pole} 2140 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l229 lab=OUTN}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l230 lab=FBN}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=M39 L=6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l231 lab=DET}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l233 lab=MID}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l234 lab=VSS}
T {trips near 0.8 V, above the mid level that starves the feedback tail} 340 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M40 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l235 lab=DET}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l237 lab=PB}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l238 lab=VDD}
T {about 1 uA} 640 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=M41 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l239 lab=O1A}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l241 lab=DET}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l242 lab=VSS}
T {pulls the first stage down while mid sits below about 0.8 V, which releases the state with the feedback tail out of saturation} 940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M42 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l243 lab=O1B}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l245 lab=DET}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l246 lab=VSS}
C {devices/capa.sym} 1500 2400 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l247 lab=F1}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l248 lab=VSS}
T {wire-load estimate} 1540 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2400 0 0 {name=C6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l249 lab=F2}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l250 lab=VSS}
T {wire-load estimate} 1840 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2400 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l251 lab=O1A}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l252 lab=VSS}
T {wire-load estimate} 2140 2445 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=C8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l253 lab=O1B}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l254 lab=VSS}
T {wire-load estimate} 40 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2700 0 0 {name=C9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l255 lab=G2P}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l256 lab=VSS}
T {wire-load estimate} 340 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2700 0 0 {name=C10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l257 lab=G2N}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l258 lab=VSS}
T {wire-load estimate} 640 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2700 0 0 {name=C11 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l259 lab=GFA}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l260 lab=VSS}
T {wire-load estimate} 940 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=C12 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l261 lab=GFB}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l262 lab=VSS}
T {wire-load estimate} 1240 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2700 0 0 {name=C13 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l263 lab=FBP}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l264 lab=VSS}
T {wire-load estimate} 1540 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2700 0 0 {name=C14 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l265 lab=FBN}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l266 lab=VSS}
T {wire-load estimate} 1840 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2700 0 0 {name=C15 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l267 lab=MID}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l268 lab=VSS}
T {wire-load estimate} 2140 2745 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=C16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l269 lab=CMD}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l270 lab=VSS}
T {wire-load estimate} 40 3045 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3000 0 0 {name=C17 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l271 lab=NCM}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l272 lab=VSS}
T {wire-load estimate} 340 3045 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3000 0 0 {name=C18 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l273 lab=TS}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l274 lab=VSS}
T {wire-load estimate} 640 3045 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3000 0 0 {name=C19 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2970 0 0 {name=l275 lab=TF}
C {devices/lab_pin.sym} 900 3030 0 0 {name=l276 lab=VSS}
T {wire-load estimate} 940 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=M45 L=20 W=160 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l400 lab=VSS}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l401 lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l402 lab=IBN}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l403 lab=VSS}
T {gate capacitor, about 22 pF on ibn, so the ibn pole sits well below the cm loop crossover} 1240 3045 0 0 0.2 0.2 {}
