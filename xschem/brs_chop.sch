v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=AP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=AN}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=BP}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=CHOP}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=CHOPB}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=AP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CHOP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=BP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {straight, under 600 Ohm from 0.4 to 1.4 V at ss_cold} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=AP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CHOPB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=BP}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=AN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=CHOP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=BN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=AN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=CHOPB}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=BN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=AP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=CHOPB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=BN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {crossed} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=AP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=CHOP}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=BN}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M7 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=AN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=CHOPB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=BP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M8 L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=AN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=CHOP}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 lab=BP}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {low-threshold devices, since a native device leaks 0.6 uA at ff_hot with a 0.5 V terminal} 0 700 0 0 0.2 0.2 {}
