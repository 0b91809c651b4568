v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -580 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=RUN}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=P1}
C {devices/opin.sym} -400 -520 0 0 {name=p4 lab=P1D}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -400 -480 0 0 {name=p6 lab=P2D}
C {devices/opin.sym} -400 -460 0 0 {name=p7 lab=SELA}
C {devices/opin.sym} -400 -440 0 0 {name=p8 lab=SELB}
C {devices/opin.sym} -400 -420 0 0 {name=p9 lab=RSTA}
C {devices/opin.sym} -400 -400 0 0 {name=p10 lab=RSTB}
C {devices/opin.sym} -400 -380 0 0 {name=p11 lab=AP_P}
C {devices/opin.sym} -400 -360 0 0 {name=p12 lab=AP_N}
C {devices/opin.sym} -400 -340 0 0 {name=p13 lab=AN_P}
C {devices/opin.sym} -400 -320 0 0 {name=p14 lab=AN_N}
C {devices/opin.sym} -400 -300 0 0 {name=p15 lab=BP_P}
C {devices/opin.sym} -400 -280 0 0 {name=p16 lab=BP_N}
C {devices/opin.sym} -400 -260 0 0 {name=p17 lab=BN_P}
C {devices/opin.sym} -400 -240 0 0 {name=p18 lab=BN_N}
C {devices/opin.sym} -400 -220 0 0 {name=p19 lab=CHOP}
C {devices/opin.sym} -400 -200 0 0 {name=p20 lab=CHOPB}
C {devices/opin.sym} -400 -180 0 0 {name=p21 lab=FRAME}
C {devices/iopin.sym} -400 -160 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p23 lab=VSS}
T {clock and run buffers} 0 -60 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_2.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=ck}
C {sky130_stdcells/clkinv_2.sym} 320 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=ck}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=ckn}
C {sky130_stdcells/buf_2.sym} 640 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 0 0 0 {name=l5 lab=RUN}
C {devices/lab_pin.sym} 680 0 0 1 {name=l6 lab=go}
C {devices/capa.sym} 960 0 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 lab=ck}
C {devices/lab_pin.sym} 960 30 0 0 {name=l8 lab=VSS}
T {wire-load estimate} 990 45 0 0 0.15 0.15 {}
C {devices/capa.sym} 1120 0 0 0 {name=C2 m=1 value=8f}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l9 lab=go}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l10 lab=VSS}
T {wire-load estimate} 1150 45 0 0 0.15 0.15 {}
T {non-overlapping phases, each held off until the other's late copy has fallen} 0 140 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 180 0 0 {name=l11 lab=ckn}
C {devices/lab_pin.sym} -60 220 0 0 {name=l12 lab=p2late}
C {devices/lab_pin.sym} 60 200 0 1 {name=l13 lab=p1f}
C {sky130_stdcells/nor2_1.sym} 320 200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 180 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 260 220 0 0 {name=l15 lab=p1late}
C {devices/lab_pin.sym} 380 200 0 1 {name=l16 lab=p2f}
T {delayed copies} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=p1df_x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=p1f}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}
T {1.5 ns with 32 fF} 30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=M2 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l21 lab=p1df_x}
C {devices/lab_pin.sym} 300 400 0 0 {name=l22 lab=p1f}
C {devices/lab_pin.sym} 340 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 340 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=XC1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l25 lab=p1df_x}
C {devices/lab_pin.sym} 640 430 0 0 {name=l26 lab=VSS}
C {sky130_stdcells/inv_1.sym} 960 400 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 400 0 0 {name=l27 lab=p1df_x}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l28 lab=p1df}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l29 lab=p2df_x}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l30 lab=p2f}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l32 lab=VDD}
T {1.5 ns with 32 fF} 1310 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l33 lab=p2df_x}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l34 lab=p2f}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=XC2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l37 lab=p2df_x}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l38 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2240 400 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l39 lab=p2df_x}
C {devices/lab_pin.sym} 2280 400 0 1 {name=l40 lab=p2df}
T {non-overlap gaps} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=p1late_x}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=p1df}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M6 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l45 lab=p1late_x}
C {devices/lab_pin.sym} 300 600 0 0 {name=l46 lab=p1df}
C {devices/lab_pin.sym} 340 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 340 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=XC3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l49 lab=p1late_x}
C {devices/lab_pin.sym} 640 630 0 0 {name=l50 lab=VSS}
C {sky130_stdcells/inv_1.sym} 960 600 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 600 0 0 {name=l51 lab=p1late_x}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l52 lab=p1late}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l53 lab=p2late_x}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l54 lab=p2df}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l56 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 1310 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M8 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l57 lab=p2late_x}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=p2df}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 600 0 0 {name=XC4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l61 lab=p2late_x}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l62 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2240 600 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l63 lab=p2late_x}
C {devices/lab_pin.sym} 2280 600 0 1 {name=l64 lab=p2late}
T {phase outputs, static low until the first cycle after RUN} 0 740 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_4.sym} 0 800 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 780 0 0 {name=l65 lab=p1f}
C {devices/lab_pin.sym} -60 820 0 0 {name=l66 lab=r1}
C {devices/lab_pin.sym} 60 800 0 1 {name=l67 lab=P1}
C {sky130_stdcells/and2_4.sym} 320 800 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 780 0 0 {name=l68 lab=p1df}
C {devices/lab_pin.sym} 260 820 0 0 {name=l69 lab=r1}
C {devices/lab_pin.sym} 380 800 0 1 {name=l70 lab=P1D}
C {sky130_stdcells/and2_4.sym} 640 800 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 780 0 0 {name=l71 lab=p2f}
C {devices/lab_pin.sym} 580 820 0 0 {name=l72 lab=r1}
C {devices/lab_pin.sym} 700 800 0 1 {name=l73 lab=P2}
C {sky130_stdcells/and2_4.sym} 960 800 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 780 0 0 {name=l74 lab=p2df}
C {devices/lab_pin.sym} 900 820 0 0 {name=l75 lab=r1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l76 lab=P2D}
T {handover window from the start of phi2, about 14 ns} 0 940 0 0 0.25 0.25 {}
T {The window drops every low-voltage control before the state flops change, and holds the makes until the rail switch controls have settled.} 0 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l77 lab=p2wide_x}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=p2late}
C {devices/lab_pin.sym} 20 970 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l80 lab=VDD}
T {10 ns with 32 fF (M10 L=10), 8 ns at ff_hot} 30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=M10 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l81 lab=p2wide_x}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l82 lab=p2late}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1000 0 0 {name=XC5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l85 lab=p2wide_x}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l86 lab=VSS}
C {sky130_stdcells/inv_1.sym} 960 1000 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l87 lab=p2wide_x}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l88 lab=p2wide}
C {sky130_stdcells/inv_1.sym} 1280 1000 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l89 lab=p2wide}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l90 lab=p2wide_n}
C {sky130_stdcells/nand2_1.sym} 1600 1000 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l91 lab=p2f}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=l92 lab=p2wide_n}
C {devices/lab_pin.sym} 1660 1000 0 1 {name=l93 lab=steady}
C {sky130_stdcells/clkbuf_2.sym} 1920 1000 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l94 lab=p2f}
C {devices/lab_pin.sym} 1960 1000 0 1 {name=l95 lab=e0}
C {devices/capa.sym} 2240 1000 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 2240 970 0 0 {name=l96 lab=e0}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l97 lab=VSS}
T {wire-load estimate} 2270 1045 0 0 0.15 0.15 {}
T {start-up, two cycles with both pairs in reset, then pair A} 0 1140 0 0 0.25 0.25 {}
C {brs_dff.sym} 0 1200 0 0 {name=x18}
C {devices/lab_pin.sym} 90 1200 0 1 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 90 1220 0 1 {name=l901 lab=VSS}
C {devices/lab_pin.sym} -90 1180 0 0 {name=l98 lab=e0}
C {devices/lab_pin.sym} -90 1200 0 0 {name=l99 lab=go}
C {devices/lab_pin.sym} -90 1220 0 0 {name=l100 lab=go}
C {devices/lab_pin.sym} 90 1180 0 1 {name=l101 lab=r1}
C {brs_dff.sym} 320 1200 0 0 {name=x19}
C {devices/lab_pin.sym} 410 1200 0 1 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 410 1220 0 1 {name=l903 lab=VSS}
C {devices/lab_pin.sym} 230 1180 0 0 {name=l102 lab=e0}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l103 lab=r1}
C {devices/lab_pin.sym} 230 1220 0 0 {name=l104 lab=go}
C {devices/lab_pin.sym} 410 1180 0 1 {name=l105 lab=r2}
C {brs_dff.sym} 640 1200 0 0 {name=x20}
C {devices/lab_pin.sym} 730 1200 0 1 {name=l904 lab=VDD}
C {devices/lab_pin.sym} 730 1220 0 1 {name=l905 lab=VSS}
C {devices/lab_pin.sym} 550 1180 0 0 {name=l106 lab=e0}
C {devices/lab_pin.sym} 550 1200 0 0 {name=l107 lab=r2}
C {devices/lab_pin.sym} 550 1220 0 0 {name=l108 lab=go}
C {devices/lab_pin.sym} 730 1180 0 1 {name=l109 lab=r3}
C {sky130_stdcells/inv_1.sym} 960 1200 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l111 lab=pan}
C {sky130_stdcells/and2_1.sym} 1280 1200 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l112 lab=r2}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l113 lab=pan}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l114 lab=pa_d}
C {brs_dff.sym} 1600 1200 0 0 {name=x23}
C {devices/lab_pin.sym} 1690 1200 0 1 {name=l906 lab=VDD}
C {devices/lab_pin.sym} 1690 1220 0 1 {name=l907 lab=VSS}
C {devices/lab_pin.sym} 1510 1180 0 0 {name=l115 lab=e0}
C {devices/lab_pin.sym} 1510 1200 0 0 {name=l116 lab=pa_d}
C {devices/lab_pin.sym} 1510 1220 0 0 {name=l117 lab=go}
C {devices/lab_pin.sym} 1690 1180 0 1 {name=l118 lab=pa}
T {chop counter, cleared until the first active cycle} 0 1340 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 1400 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l119 lab=c0}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l120 lab=c0n}
C {sky130_stdcells/and2_1.sym} 320 1400 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1380 0 0 {name=l121 lab=r3}
C {devices/lab_pin.sym} 260 1420 0 0 {name=l122 lab=c0n}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l123 lab=c0_d}
C {brs_dff.sym} 640 1400 0 0 {name=x26}
C {devices/lab_pin.sym} 730 1400 0 1 {name=l908 lab=VDD}
C {devices/lab_pin.sym} 730 1420 0 1 {name=l909 lab=VSS}
C {devices/lab_pin.sym} 550 1380 0 0 {name=l124 lab=e0}
C {devices/lab_pin.sym} 550 1400 0 0 {name=l125 lab=c0_d}
C {devices/lab_pin.sym} 550 1420 0 0 {name=l126 lab=go}
C {devices/lab_pin.sym} 730 1380 0 1 {name=l127 lab=c0}
C {sky130_stdcells/xor2_1.sym} 960 1400 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l128 lab=c1}
C {devices/lab_pin.sym} 900 1420 0 0 {name=l129 lab=c0}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l130 lab=c1x}
C {sky130_stdcells/and2_1.sym} 1280 1400 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l131 lab=r3}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l132 lab=c1x}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l133 lab=c1_d}
C {brs_dff.sym} 1600 1400 0 0 {name=x29}
C {devices/lab_pin.sym} 1690 1400 0 1 {name=l910 lab=VDD}
C {devices/lab_pin.sym} 1690 1420 0 1 {name=l911 lab=VSS}
C {devices/lab_pin.sym} 1510 1380 0 0 {name=l134 lab=e0}
C {devices/lab_pin.sym} 1510 1400 0 0 {name=l135 lab=c1_d}
C {devices/lab_pin.sym} 1510 1420 0 0 {name=l136 lab=go}
C {devices/lab_pin.sym} 1690 1380 0 1 {name=l137 lab=c1}
C {sky130_stdcells/and2_1.sym} 1920 1400 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 1380 0 0 {name=l138 lab=c0}
C {devices/lab_pin.sym} 1860 1420 0 0 {name=l139 lab=c1}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l140 lab=k01}
C {sky130_stdcells/xor2_1.sym} 2240 1400 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 1380 0 0 {name=l141 lab=c2}
C {devices/lab_pin.sym} 2180 1420 0 0 {name=l142 lab=k01}
C {devices/lab_pin.sym} 2300 1400 0 1 {name=l143 lab=c2x}
C {sky130_stdcells/and2_1.sym} 2560 1400 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2500 1380 0 0 {name=l144 lab=r3}
C {devices/lab_pin.sym} 2500 1420 0 0 {name=l145 lab=c2x}
C {devices/lab_pin.sym} 2620 1400 0 1 {name=l146 lab=c2_d}
C {brs_dff.sym} 2880 1400 0 0 {name=x33}
C {devices/lab_pin.sym} 2970 1400 0 1 {name=l912 lab=VDD}
C {devices/lab_pin.sym} 2970 1420 0 1 {name=l913 lab=VSS}
C {devices/lab_pin.sym} 2790 1380 0 0 {name=l147 lab=e0}
C {devices/lab_pin.sym} 2790 1400 0 0 {name=l148 lab=c2_d}
C {devices/lab_pin.sym} 2790 1420 0 0 {name=l149 lab=go}
C {devices/lab_pin.sym} 2970 1380 0 1 {name=l150 lab=c2}
C {sky130_stdcells/and3_1.sym} 0 1600 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l151 lab=c0}
C {devices/lab_pin.sym} -60 1600 0 0 {name=l152 lab=c1}
C {devices/lab_pin.sym} -60 1640 0 0 {name=l153 lab=c2}
C {devices/lab_pin.sym} 60 1600 0 1 {name=l154 lab=k012}
C {sky130_stdcells/xor2_1.sym} 320 1600 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1580 0 0 {name=l155 lab=c3}
C {devices/lab_pin.sym} 260 1620 0 0 {name=l156 lab=k012}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l157 lab=c3x}
C {sky130_stdcells/and2_1.sym} 640 1600 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l158 lab=r3}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l159 lab=c3x}
C {devices/lab_pin.sym} 700 1600 0 1 {name=l160 lab=c3_d}
C {brs_dff.sym} 960 1600 0 0 {name=x37}
C {devices/lab_pin.sym} 1050 1600 0 1 {name=l914 lab=VDD}
C {devices/lab_pin.sym} 1050 1620 0 1 {name=l915 lab=VSS}
C {devices/lab_pin.sym} 870 1580 0 0 {name=l161 lab=e0}
C {devices/lab_pin.sym} 870 1600 0 0 {name=l162 lab=c3_d}
C {devices/lab_pin.sym} 870 1620 0 0 {name=l163 lab=go}
C {devices/lab_pin.sym} 1050 1580 0 1 {name=l164 lab=c3}
T {frame, the first active cycle and every sixteenth after it} 0 1740 0 0 0.25 0.25 {}
C {sky130_stdcells/and4_1.sym} 0 1800 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1740 0 0 {name=l165 lab=c0}
C {devices/lab_pin.sym} -60 1780 0 0 {name=l166 lab=c1}
C {devices/lab_pin.sym} -60 1820 0 0 {name=l167 lab=c2}
C {devices/lab_pin.sym} -60 1860 0 0 {name=l168 lab=c3}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l169 lab=k15}
C {sky130_stdcells/inv_1.sym} 320 1800 0 0 {name=x39 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l170 lab=k15}
C {devices/lab_pin.sym} 360 1800 0 1 {name=l171 lab=k15n}
C {sky130_stdcells/nand2_1.sym} 640 1800 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 1780 0 0 {name=l172 lab=r3}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l173 lab=k15n}
C {devices/lab_pin.sym} 700 1800 0 1 {name=l174 lab=wrap}
C {sky130_stdcells/and2_1.sym} 960 1800 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l175 lab=r2}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l176 lab=wrap}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l177 lab=fr_d}
C {brs_dff.sym} 1280 1800 0 0 {name=x42}
C {devices/lab_pin.sym} 1370 1800 0 1 {name=l916 lab=VDD}
C {devices/lab_pin.sym} 1370 1820 0 1 {name=l917 lab=VSS}
C {devices/lab_pin.sym} 1190 1780 0 0 {name=l178 lab=e0}
C {devices/lab_pin.sym} 1190 1800 0 0 {name=l179 lab=fr_d}
C {devices/lab_pin.sym} 1190 1820 0 0 {name=l180 lab=go}
C {devices/lab_pin.sym} 1370 1780 0 1 {name=l181 lab=fr}
T {low-voltage plate controls} 0 1940 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 2000 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1980 0 0 {name=l182 lab=r3}
C {devices/lab_pin.sym} -60 2020 0 0 {name=l183 lab=pan}
C {devices/lab_pin.sym} 60 2000 0 1 {name=l184 lab=pbn}
C {sky130_stdcells/and2_2.sym} 320 2000 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1980 0 0 {name=l185 lab=pa}
C {devices/lab_pin.sym} 260 2020 0 0 {name=l186 lab=steady}
C {devices/lab_pin.sym} 380 2000 0 1 {name=l187 lab=SELA}
C {sky130_stdcells/and3_2.sym} 640 2000 0 0 {name=x45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l188 lab=r3}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l189 lab=pan}
C {devices/lab_pin.sym} 580 2040 0 0 {name=l190 lab=steady}
C {devices/lab_pin.sym} 700 2000 0 1 {name=l191 lab=SELB}
C {sky130_stdcells/and3_2.sym} 960 2000 0 0 {name=x46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 1960 0 0 {name=l192 lab=r1}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l193 lab=pan}
C {devices/lab_pin.sym} 900 2040 0 0 {name=l194 lab=steady}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l195 lab=RSTA}
C {sky130_stdcells/and3_2.sym} 1280 2000 0 0 {name=x47 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1960 0 0 {name=l196 lab=r1}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l197 lab=pbn}
C {devices/lab_pin.sym} 1220 2040 0 0 {name=l198 lab=steady}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l199 lab=RSTB}
T {rail plates on SNS_N, decoded from the settled state and registered on e0d, 5 ns after the state's edge, so that they never glitch or race it} 0 2140 0 0 0.25 0.25 {}
T {The reset switches open at the start of the window; the plates move only after they are off, since a plate kicked while its reset still conducts loses charge to VCM_IN.} 0 2120 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 2200 0 0 {name=x48 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2200 0 0 {name=l200 lab=e0d_x}
C {devices/lab_pin.sym} 40 2200 0 1 {name=l201 lab=e0d}
C {sky130_stdcells/inv_1.sym} 320 2200 0 0 {name=x49 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l202 lab=c3}
C {devices/lab_pin.sym} 360 2200 0 1 {name=l203 lab=c3n}
C {sky130_stdcells/and2_1.sym} 640 2200 0 0 {name=x50 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 2180 0 0 {name=l204 lab=pa}
C {devices/lab_pin.sym} 580 2220 0 0 {name=l205 lab=c3}
C {devices/lab_pin.sym} 700 2200 0 1 {name=l206 lab=ap_dec}
C {sky130_stdcells/and2_1.sym} 960 2200 0 0 {name=x51 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 2180 0 0 {name=l207 lab=pa}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l208 lab=c3n}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l209 lab=an_dec}
C {sky130_stdcells/and3_1.sym} 1280 2200 0 0 {name=x52 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 2160 0 0 {name=l210 lab=r3}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l211 lab=pan}
C {devices/lab_pin.sym} 1220 2240 0 0 {name=l212 lab=c3}
C {devices/lab_pin.sym} 1340 2200 0 1 {name=l213 lab=bp_dec}
C {sky130_stdcells/and3_1.sym} 1600 2200 0 0 {name=x53 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 2160 0 0 {name=l214 lab=r3}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l215 lab=pan}
C {devices/lab_pin.sym} 1540 2240 0 0 {name=l216 lab=c3n}
C {devices/lab_pin.sym} 1660 2200 0 1 {name=l217 lab=bn_dec}
C {brs_dff.sym} 1920 2200 0 0 {name=x54}
C {devices/lab_pin.sym} 2010 2200 0 1 {name=l918 lab=VDD}
C {devices/lab_pin.sym} 2010 2220 0 1 {name=l919 lab=VSS}
C {devices/lab_pin.sym} 1830 2180 0 0 {name=l218 lab=e0d}
C {devices/lab_pin.sym} 1830 2200 0 0 {name=l219 lab=ap_dec}
C {devices/lab_pin.sym} 1830 2220 0 0 {name=l220 lab=go}
C {devices/lab_pin.sym} 2010 2180 0 1 {name=l221 lab=sn_ap}
C {brs_dff.sym} 2240 2200 0 0 {name=x55}
C {devices/lab_pin.sym} 2330 2200 0 1 {name=l920 lab=VDD}
C {devices/lab_pin.sym} 2330 2220 0 1 {name=l921 lab=VSS}
C {devices/lab_pin.sym} 2150 2180 0 0 {name=l222 lab=e0d}
C {devices/lab_pin.sym} 2150 2200 0 0 {name=l223 lab=an_dec}
C {devices/lab_pin.sym} 2150 2220 0 0 {name=l224 lab=go}
C {devices/lab_pin.sym} 2330 2180 0 1 {name=l225 lab=sn_an}
C {brs_dff.sym} 2560 2200 0 0 {name=x56}
C {devices/lab_pin.sym} 2650 2200 0 1 {name=l922 lab=VDD}
C {devices/lab_pin.sym} 2650 2220 0 1 {name=l923 lab=VSS}
C {devices/lab_pin.sym} 2470 2180 0 0 {name=l226 lab=e0d}
C {devices/lab_pin.sym} 2470 2200 0 0 {name=l227 lab=bp_dec}
C {devices/lab_pin.sym} 2470 2220 0 0 {name=l228 lab=go}
C {devices/lab_pin.sym} 2650 2180 0 1 {name=l229 lab=sn_bp}
C {brs_dff.sym} 2880 2200 0 0 {name=x57}
C {devices/lab_pin.sym} 2970 2200 0 1 {name=l924 lab=VDD}
C {devices/lab_pin.sym} 2970 2220 0 1 {name=l925 lab=VSS}
C {devices/lab_pin.sym} 2790 2180 0 0 {name=l230 lab=e0d}
C {devices/lab_pin.sym} 2790 2200 0 0 {name=l231 lab=bn_dec}
C {devices/lab_pin.sym} 2790 2220 0 0 {name=l232 lab=go}
C {devices/lab_pin.sym} 2970 2180 0 1 {name=l233 lab=sn_bn}
T {rail switch controls, high turns a switch on} 0 2340 0 0 0.25 0.25 {}
T {Each control is ANDed or NORed with its own delayed copy, so every plate breaks before it makes on any edge, an abort by RUN included.} 0 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l234 lab=sn_ap_late_x}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l235 lab=sn_ap}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l237 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 30 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2400 0 0 {name=M12 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l238 lab=sn_ap_late_x}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l239 lab=sn_ap}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2400 0 0 {name=XC6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 2370 0 0 {name=l242 lab=sn_ap_late_x}
C {devices/lab_pin.sym} 640 2430 0 0 {name=l243 lab=VSS}
C {sky130_stdcells/inv_1.sym} 960 2400 0 0 {name=x58 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l244 lab=sn_ap_late_x}
C {devices/lab_pin.sym} 1000 2400 0 1 {name=l245 lab=sn_ap_late}
C {sky130_stdcells/and2_2.sym} 1280 2400 0 0 {name=x59 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 2380 0 0 {name=l246 lab=sn_ap}
C {devices/lab_pin.sym} 1220 2420 0 0 {name=l247 lab=sn_ap_late}
C {devices/lab_pin.sym} 1340 2400 0 1 {name=l248 lab=AP_N}
C {sky130_stdcells/nor2_2.sym} 1600 2400 0 0 {name=x60 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 2380 0 0 {name=l249 lab=sn_ap}
C {devices/lab_pin.sym} 1540 2420 0 0 {name=l250 lab=sn_ap_late}
C {devices/lab_pin.sym} 1660 2400 0 1 {name=l251 lab=AP_P}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2400 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2430 0 1 {name=l252 lab=sn_an_late_x}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=l253 lab=sn_an}
C {devices/lab_pin.sym} 1940 2370 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1940 2400 0 1 {name=l255 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 1950 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2400 0 0 {name=M14 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2370 0 1 {name=l256 lab=sn_an_late_x}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l257 lab=sn_an}
C {devices/lab_pin.sym} 2260 2430 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 2260 2400 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 2400 0 0 {name=XC7 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 2370 0 0 {name=l260 lab=sn_an_late_x}
C {devices/lab_pin.sym} 2560 2430 0 0 {name=l261 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2880 2400 0 0 {name=x61 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2400 0 0 {name=l262 lab=sn_an_late_x}
C {devices/lab_pin.sym} 2920 2400 0 1 {name=l263 lab=sn_an_late}
C {sky130_stdcells/and2_2.sym} 0 2600 0 0 {name=x62 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2580 0 0 {name=l264 lab=sn_an}
C {devices/lab_pin.sym} -60 2620 0 0 {name=l265 lab=sn_an_late}
C {devices/lab_pin.sym} 60 2600 0 1 {name=l266 lab=AN_N}
C {sky130_stdcells/nor2_2.sym} 320 2600 0 0 {name=x63 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 2580 0 0 {name=l267 lab=sn_an}
C {devices/lab_pin.sym} 260 2620 0 0 {name=l268 lab=sn_an_late}
C {devices/lab_pin.sym} 380 2600 0 1 {name=l269 lab=AN_P}
C {sky130_fd_pr/pfet_01v8.sym} 640 2600 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l270 lab=sn_bp_late_x}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l271 lab=sn_bp}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l273 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 670 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=M16 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l274 lab=sn_bp_late_x}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l275 lab=sn_bp}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l276 lab=VSS}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l277 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 2600 0 0 {name=XC8 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2570 0 0 {name=l278 lab=sn_bp_late_x}
C {devices/lab_pin.sym} 1280 2630 0 0 {name=l279 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1600 2600 0 0 {name=x64 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 2600 0 0 {name=l280 lab=sn_bp_late_x}
C {devices/lab_pin.sym} 1640 2600 0 1 {name=l281 lab=sn_bp_late}
C {sky130_stdcells/and2_2.sym} 1920 2600 0 0 {name=x65 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 2580 0 0 {name=l282 lab=sn_bp}
C {devices/lab_pin.sym} 1860 2620 0 0 {name=l283 lab=sn_bp_late}
C {devices/lab_pin.sym} 1980 2600 0 1 {name=l284 lab=BP_N}
C {sky130_stdcells/nor2_2.sym} 2240 2600 0 0 {name=x66 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 2580 0 0 {name=l285 lab=sn_bp}
C {devices/lab_pin.sym} 2180 2620 0 0 {name=l286 lab=sn_bp_late}
C {devices/lab_pin.sym} 2300 2600 0 1 {name=l287 lab=BP_P}
C {sky130_fd_pr/pfet_01v8.sym} 2560 2600 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 2630 0 1 {name=l288 lab=sn_bn_late_x}
C {devices/lab_pin.sym} 2540 2600 0 0 {name=l289 lab=sn_bn}
C {devices/lab_pin.sym} 2580 2570 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 2580 2600 0 1 {name=l291 lab=VDD}
T {3 ns with 32 fF, 2.5 ns at ff_hot} 2590 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2600 0 0 {name=M18 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2570 0 1 {name=l292 lab=sn_bn_late_x}
C {devices/lab_pin.sym} 2860 2600 0 0 {name=l293 lab=sn_bn}
C {devices/lab_pin.sym} 2900 2630 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 2900 2600 0 1 {name=l295 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=XC9 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l296 lab=sn_bn_late_x}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l297 lab=VSS}
C {sky130_stdcells/inv_1.sym} 320 2800 0 0 {name=x67 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l298 lab=sn_bn_late_x}
C {devices/lab_pin.sym} 360 2800 0 1 {name=l299 lab=sn_bn_late}
C {sky130_stdcells/and2_2.sym} 640 2800 0 0 {name=x68 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 2780 0 0 {name=l300 lab=sn_bn}
C {devices/lab_pin.sym} 580 2820 0 0 {name=l301 lab=sn_bn_late}
C {devices/lab_pin.sym} 700 2800 0 1 {name=l302 lab=BN_N}
C {sky130_stdcells/nor2_2.sym} 960 2800 0 0 {name=x69 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 2780 0 0 {name=l303 lab=sn_bn}
C {devices/lab_pin.sym} 900 2820 0 0 {name=l304 lab=sn_bn_late}
C {devices/lab_pin.sym} 1020 2800 0 1 {name=l305 lab=BN_P}
T {chop and frame outputs} 0 2940 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 0 3000 0 0 {name=x70 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3000 0 0 {name=l306 lab=c3}
C {devices/lab_pin.sym} 40 3000 0 1 {name=l307 lab=CHOP}
C {sky130_stdcells/inv_2.sym} 320 3000 0 0 {name=x71 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l308 lab=c3}
C {devices/lab_pin.sym} 360 3000 0 1 {name=l309 lab=CHOPB}
C {sky130_stdcells/buf_2.sym} 640 3000 0 0 {name=x72 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 3000 0 0 {name=l310 lab=fr}
C {devices/lab_pin.sym} 680 3000 0 1 {name=l311 lab=FRAME}
T {plate clock e0d: e0 delayed by about 5 ns with 32 fF (M20 L=5), 4 ns at ff_hot} 0 2560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l926 lab=e0d_x}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l927 lab=e0}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l928 lab=VDD}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l929 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 2640 0 0 {name=M20 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2610 0 1 {name=l930 lab=e0d_x}
C {devices/lab_pin.sym} 300 2640 0 0 {name=l931 lab=e0}
C {devices/lab_pin.sym} 340 2670 0 1 {name=l932 lab=VSS}
C {devices/lab_pin.sym} 340 2640 0 1 {name=l933 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2640 0 0 {name=XC10 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 2610 0 0 {name=l934 lab=e0d_x}
C {devices/lab_pin.sym} 640 2670 0 0 {name=l935 lab=VSS}
