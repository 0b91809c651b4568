v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VREFN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=BIT}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=BITB}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=P2}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=DP}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=DN}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SELPB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VREFP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {VREFP, 1 pF in under 5 ns} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=DP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SELNP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VREFN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {VREFN} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=DN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SELNB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=VREFP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=DN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SELPN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VREFN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l23 lab=SELPB}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l24 lab=SELPN}
C {sky130_stdcells/inv_1.sym} 2100 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l25 lab=SELNB}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l26 lab=SELNP}
C {devices/capa.sym} 0 300 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l27 lab=SELPB}
C {devices/lab_pin.sym} 0 330 0 0 {name=l28 lab=VSS}
T {wire-load estimate, 0.1 fF/um} 40 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l29 lab=SELNB}
C {devices/lab_pin.sym} 300 330 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 600 300 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 600 270 0 0 {name=l31 lab=SELPN}
C {devices/lab_pin.sym} 600 330 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 900 300 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 900 270 0 0 {name=l33 lab=SELNP}
C {devices/lab_pin.sym} 900 330 0 0 {name=l34 lab=VSS}
T {selects, the reference switches close with P2} 0 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l202 lab=P2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l203 lab=SELPB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l206 lab=BIT}
C {devices/lab_pin.sym} 320 630 0 1 {name=l207 lab=SELPB}
C {devices/lab_pin.sym} 320 600 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l209 lab=SELPB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l210 lab=P2}
C {devices/lab_pin.sym} 620 630 0 1 {name=l211 lab=selpb_n1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l213 lab=selpb_n1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l214 lab=BIT}
C {devices/lab_pin.sym} 920 630 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l218 lab=P2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l219 lab=SELNB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l222 lab=BITB}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l223 lab=SELNB}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l225 lab=SELNB}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l226 lab=P2}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l227 lab=selnb_n1}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l229 lab=selnb_n1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l230 lab=BITB}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l232 lab=VSS}
