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
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=MID}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=CMS}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=IBN}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=CHOP}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=CHOPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 10 uA unit} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {tail, 2 units} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=8 W=68 nf=34 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IBN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {output sink, 4.5 units, more gm2 for the phi1 margin, long for gain at a 1.62 V supply} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=8 W=68 nf=34 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IBN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {output sink, 4.5 units, more gm2 for the phi1 margin, long for gain at a 1.62 V supply} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=CTAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=IBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {cmfb tail, 1 unit} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=FN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {large pair for flicker noise} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M7 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=FP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {large pair for flicker noise} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M8 L=1.5 W=12 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=FN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=CMC}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {2x the cmfb diode} 2140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M9 L=1.5 W=12 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 lab=FP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=CMC}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {2x the cmfb diode} 40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M10 L=2 W=56 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=GN}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=VDD}
T {4.5 units at 1.3x the load density, gate kept small for the nulling pole} 340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M11 L=2 W=56 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=GP}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}
T {4.5 units at 1.3x the load density, gate kept small for the nulling pole} 640 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l45 lab=GN}
C {devices/lab_pin.sym} 900 330 0 0 {name=l46 lab=ZP}
C {devices/lab_pin.sym} 880 300 0 0 {name=l47 lab=VSS}
T {nulling resistor, short for the phi1 margin at ss_cold, above 1/gm2 at ff_hot} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l48 lab=ZP}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l49 lab=OUTP}
T {miller capacitor, 1.6 pF, for the phi1 margin at ff_hot} 1240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R2 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l50 lab=GP}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l51 lab=ZN}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l52 lab=VSS}
T {nulling resistor, short for the phi1 margin at ss_cold, above 1/gm2 at ff_hot} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l53 lab=ZN}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l54 lab=OUTN}
T {miller capacitor, 1.6 pF, for the phi1 margin at ff_hot} 1840 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=R3 W=0.35 L=1464 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l56 lab=MID}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l57 lab=VSS}
T {about 1.3 Meg, light load on the output} 2140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R4 W=0.35 L=1464 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l58 lab=OUTN}
C {devices/lab_pin.sym} 0 630 0 0 {name=l59 lab=MID}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=VSS}
T {about 1.3 Meg, light load on the output} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C3 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 300 630 0 0 {name=l62 lab=MID}
T {feedforward across the sense resistor} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C4 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 600 630 0 0 {name=l64 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M12 L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l65 lab=CMC}
C {devices/lab_pin.sym} 880 600 0 0 {name=l66 lab=CMS}
C {devices/lab_pin.sym} 920 630 0 1 {name=l67 lab=CTAIL}
C {devices/lab_pin.sym} 920 600 0 1 {name=l68 lab=VSS}
T {narrow pair holds the cm loop near 3 MHz for margin at ff_hot} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M13 L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l69 lab=CMD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=VCM}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l71 lab=CTAIL}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M14 L=1.5 W=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l73 lab=CMC}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l74 lab=CMC}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l76 lab=VDD}
T {diode loads keep the cmfb pole high} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M15 L=1.5 W=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l77 lab=CMD}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l78 lab=CMD}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l80 lab=VDD}
C {devices/capa.sym} 2100 600 0 0 {name=CW1 m=1 value=6f}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l81 lab=FN}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l82 lab=VSS}
T {wire-load estimate, 0.1 fF/um} 2140 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=CW2 m=1 value=6f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l83 lab=FP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 300 870 0 0 {name=l85 lab=TAIL}
C {devices/lab_pin.sym} 300 930 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 600 900 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 600 870 0 0 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 600 930 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=CW5 m=1 value=10f}
C {devices/lab_pin.sym} 900 870 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 900 930 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 1200 900 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l91 lab=ZP}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 1500 900 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l93 lab=ZN}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 1800 900 0 0 {name=CW8 m=1 value=8f}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l95 lab=CMC}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 2100 900 0 0 {name=CW9 m=1 value=2f}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l97 lab=CMD}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 0 1200 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l99 lab=CTAIL}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 300 1200 0 0 {name=CW11 m=1 value=6f}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l101 lab=IBN}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 600 1200 0 0 {name=CW12 m=1 value=5f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l103 lab=MID}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l201 lab=FN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l202 lab=CHOP}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l203 lab=GN}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l204 lab=VSS}
T {chopper at the first stage outputs, inside the miller loop, so the outputs never swap} 40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=M17 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l205 lab=FN}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l206 lab=CHOPB}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l207 lab=GN}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l208 lab=VDD}
T {small, it only passes the first stage current into the miller nodes} 340 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l209 lab=FP}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l210 lab=CHOP}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l211 lab=GP}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M19 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l213 lab=FP}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l214 lab=CHOPB}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l215 lab=GP}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l217 lab=FN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l218 lab=CHOPB}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l219 lab=GP}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=M21 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l221 lab=FN}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l222 lab=CHOP}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l223 lab=GP}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l225 lab=FP}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l226 lab=CHOPB}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l227 lab=GN}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=M23 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l229 lab=FP}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l230 lab=CHOP}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l231 lab=GN}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l232 lab=VDD}
C {devices/capa.sym} 0 1800 0 0 {name=CW13 m=1 value=4f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l233 lab=GN}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l234 lab=VSS}
C {devices/capa.sym} 300 1800 0 0 {name=CW14 m=1 value=4f}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l235 lab=GP}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l236 lab=VSS}
