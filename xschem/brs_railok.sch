v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=VRAIL}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=RAIL_OK}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VSS}
T {rail divider, units of W 0.69 L 69.2 (47 kOhm)} 0 -60 0 0 0.25 0.25 {}
T {Trips are VDD/4 over the tap ratio: 44/9 of it rising (2.2 V at 1.8 V) and 45.5/10.5 falling (1.95 V). The ratios and VDD carry the trips over corners, so no device threshold enters them.} 0 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=2422.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VRAIL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TAP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {35 units, 3.3 uA at 5 V} 30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=0.69 L=622.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=TAP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=HYS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VSS}
T {9 units} 350 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R3 W=0.69 L=103.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=HYS}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=VSS}
T {1.5 units, shorted until the rail is good} 670 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l10 lab=HYS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 lab=OKN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l13 lab=VSS}
T {under 1 kOhm against 70 kOhm, node below 0.2 V} 990 45 0 0 0.15 0.15 {}
T {reference, VDD/4, units of W 0.35 L 600 (560 kOhm)} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R4 W=0.35 L=1800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 0 230 0 0 {name=l15 lab=REF}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=VSS}
T {3 units, 0.8 uA} 30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R5 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=REF}
C {devices/lab_pin.sym} 320 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l19 lab=VSS}
T {1 unit} 350 245 0 0 0.15 0.15 {}
T {comparator, PMOS pair for a 0.45 V input common mode} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l23 lab=VDD}
T {one device, L at the longest model bin; a series stack left its inner nodes floating while VDD ramped, and the simulator drove them to -4 V} 30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=M5 L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l32 lab=DIODE}
C {devices/lab_pin.sym} 940 400 0 0 {name=l33 lab=TAP}
C {devices/lab_pin.sym} 980 370 0 1 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 980 400 0 1 {name=l35 lab=VDD}
T {large for offset, which sets the trip spread} 990 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 400 0 0 {name=M6 L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l36 lab=CMP}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l37 lab=REF}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l40 lab=DIODE}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l41 lab=DIODE}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l43 lab=VSS}
T {long mirror for offset} 1630 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=M8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l44 lab=CMP}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l45 lab=DIODE}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l47 lab=VSS}
T {second stage, rail to rail} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l48 lab=OUT2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l60 lab=OUT2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l61 lab=CMP}
C {devices/lab_pin.sym} 980 630 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l63 lab=VSS}
T {output} 0 740 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 800 0 0 {name=l64 lab=OUT2}
C {devices/lab_pin.sym} 40 800 0 1 {name=l65 lab=OK}
C {sky130_stdcells/inv_1.sym} 320 800 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=OK}
C {devices/lab_pin.sym} 360 800 0 1 {name=l67 lab=OKN}
C {sky130_stdcells/buf_2.sym} 640 800 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 800 0 0 {name=l68 lab=OK}
C {devices/lab_pin.sym} 680 800 0 1 {name=l69 lab=RAIL_OK}
T {wire-load estimates} 0 940 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l70 lab=TAP}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l71 lab=VSS}
C {devices/capa.sym} 160 1000 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 160 970 0 0 {name=l72 lab=REF}
C {devices/lab_pin.sym} 160 1030 0 0 {name=l73 lab=VSS}
C {devices/capa.sym} 320 1000 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 320 970 0 0 {name=l74 lab=CMP}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l75 lab=VSS}
C {devices/capa.sym} 480 1000 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 480 970 0 0 {name=l76 lab=OUT2}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l77 lab=VSS}
