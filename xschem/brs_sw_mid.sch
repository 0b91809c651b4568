v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {carries the gate above 1.0 V, 10 pF in 23.5 ns at ss_cold} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ENN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {carries the gate below 0.9 V} 340 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 600 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 640 0 0 1 {name=l10 lab=ENB}
T {drives 0.4 pF of gate} 640 45 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 900 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 lab=ENN}
T {low-threshold devices are off with a plate held at VSS, where a native device conducts} 0 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=VSS}
T {wire-load estimate, 0.1 fF/um} 1240 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 0 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=ENN}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=VSS}
