v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=LATCH}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=LATCH}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.3 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=TL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {input pair} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.3 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=TL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {input pair} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=OA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=OB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {regeneration} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=OB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=OA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=XN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=OA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=OB}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=OB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=OA}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=OA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=LATCH}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {precharge} 2140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 lab=OB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=LATCH}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l37 lab=XP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=LATCH}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l41 lab=XN}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=LATCH}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}
C {sky130_stdcells/inv_1.sym} 900 300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 300 0 0 {name=l45 lab=OA}
C {devices/lab_pin.sym} 940 300 0 1 {name=l46 lab=SA}
T {equal loads whatever the latch state} 940 345 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l47 lab=OB}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l48 lab=SB}
T {a latch gate on the regenerating nodes loads them by its state, which gave several mV of hysteresis} 0 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 300 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l55 lab=OA}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l56 lab=VSS}
T {wire-load estimate, 0.1 fF/um} 2140 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l57 lab=OB}
C {devices/lab_pin.sym} 0 630 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 300 600 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 300 570 0 0 {name=l59 lab=XP}
C {devices/lab_pin.sym} 300 630 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=CW4 m=1 value=2f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l61 lab=XN}
C {devices/lab_pin.sym} 600 630 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 900 600 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 900 570 0 0 {name=l63 lab=TL}
C {devices/lab_pin.sym} 900 630 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l65 lab=SA}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 1500 600 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l67 lab=SB}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l68 lab=VSS}
T {sr latch, holds while both nodes precharge high} 0 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l202 lab=SB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l203 lab=outp_n1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l205 lab=outp_n1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l206 lab=OUTN}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l207 lab=OUTP}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l209 lab=OUTP}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l210 lab=SB}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l213 lab=OUTP}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l214 lab=OUTN}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l218 lab=SA}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l219 lab=outn_n1}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1300 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l221 lab=outn_n1}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l222 lab=OUTP}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l223 lab=OUTN}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l225 lab=OUTN}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l226 lab=SA}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l229 lab=OUTN}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l230 lab=OUTP}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l232 lab=VSS}
