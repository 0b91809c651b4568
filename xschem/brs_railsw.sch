v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=PLATE}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=SNS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=NW}
T {rail switch} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PLATE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=SNS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=NW}
T {settles a 10 pF plate to 0.1 % in 66 ns at ss_cold and 3.0 V} 30 45 0 0 0.15 0.15 {}
