.subckt brs_modulator INP INN VREFP VREFN VCM P1 P1D P2 P2D CHOP CHOPB CLK MRST IBN1 IBN2 BIT VDD VSS

* first integrator, sampling and dac branches
* cs1 / cd1 = 1.515 with the perimeter counted (0.898 and 0.593 pF at typical), because the buffer
* output that phi1 leaves on cs1 is 9.18 times the sense voltage at tt, and 9.18 x 1.515 = 13.9 maps
* +-72 mV onto the 1 V reference
xsi1p INP i1p P1D VDD VSS brs_sw_cs
xsi1n INN i1n P1D VDD VSS brs_sw_cs
xsz1p i1p VCM P2D VDD VSS brs_sw_cs
xsz1n i1n VCM P2D VDD VSS brs_sw_cs
xcs1p t1p i1p sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xcs1n t1n i1n sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xdac1 VREFP VREFN BIT BITB P2D d1p d1n VDD VSS brs_dac
xsd1p d1p VCM P1D VDD VSS brs_sw_cs
xsd1n d1n VCM P1D VDD VSS brs_sw_cs
xcd1p t1p d1p sky130_fd_pr__cap_mim_m3_1 W=17.03 L=17.03 MF=1
xcd1n t1n d1n sky130_fd_pr__cap_mim_m3_1 W=17.03 L=17.03 MF=1
xst1p t1p VCM P1 VDD VSS brs_sw_cs
xst1n t1n VCM P1 VDD VSS brs_sw_cs
xsg1p t1p g1p P2 VDD VSS brs_sw_cs
xsg1n t1n g1n P2 VDD VSS brs_sw_cs

* first integrator, chopped ota
* cint1 1.94 pF (cs1 / cint1 = 0.461) keeps y1 within 0.36 to 1.52 V at 60 mV in the modulator
* deck; the output chopper sits inside the ota, between its stages, so y1 never swaps at a chop
* edge, but at 60 mV the whole ip still takes y1 past 0.3 to 1.5 V (note "Integrator swing at 60 mV")
xci1p g1p y1p sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xci1n g1n y1n sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xchi g1n g1p a1p a1n chi chib VDD VSS brs_chop
xota1 a1p a1n y1p y1n m1 m1 VCM IBN1 VDD VSS ch chb brs_ota
xsr1p g1p y1p MRST VDD VSS brs_sw_cs
xsr1n g1n y1n MRST VDD VSS brs_sw_cs

* chop retimed, input chopper first
* the input chopper turns on the fall of P2, while g1p and g1n sit at virtual ground, and the
* output chopper on P1 a few ns later. Every turn hands the first ota's gate charge (about 0.4 pF
* a side) from one summing node to the other, so both turning on P1, while the output swap and the
* phi1 loads kick the summing nodes apart, lost 12 % of y1 at each chop edge
xp2b P2 VSS VSS VDD VDD p2b sky130_fd_sc_hd__inv_1
xfchi CHOP p2b VDD chiq VDD VSS brs_dff
xfchib CHOPB p2b VDD chibq VDD VSS brs_dff
xbchi chiq VSS VSS VDD VDD chi sky130_fd_sc_hd__buf_4
xbchib chibq VSS VSS VDD VDD chib sky130_fd_sc_hd__buf_4
xfch CHOP P1 VDD chq VDD VSS brs_dff
xfchb CHOPB P1 VDD chqb VDD VSS brs_dff
xbch chq VSS VSS VDD VDD ch sky130_fd_sc_hd__buf_4
xbchb chqb VSS VSS VDD VDD chb sky130_fd_sc_hd__buf_4

* second integrator
* cs2 / cd2 is half of cint1 / cd1, so (cd1 / cint1) x (cs2 / cd2) = 0.5, as in a loop with both
* gains 0.5, and cint2 near 1.8 pF keeps y2 within 0.46 to 1.40 V at 60 mV in the modulator deck
xsi2p y1p i2p P1D VDD VSS brs_sw_cs
xsi2n y1n i2n P1D VDD VSS brs_sw_cs
xsz2p i2p VCM P2D VDD VSS brs_sw_cs
xsz2n i2n VCM P2D VDD VSS brs_sw_cs
xcs2p t2p i2p sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xcs2n t2n i2n sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xdac2 VREFP VREFN BIT BITB P2D d2p d2n VDD VSS brs_dac
xsd2p d2p VCM P1D VDD VSS brs_sw_cs
xsd2n d2n VCM P1D VDD VSS brs_sw_cs
xcd2p t2p d2p sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1
xcd2n t2n d2n sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1
xst2p t2p VCM P1 VDD VSS brs_sw_cs
xst2n t2n VCM P1 VDD VSS brs_sw_cs
xsg2p t2p g2p P2 VDD VSS brs_sw_cs
xsg2n t2n g2n P2 VDD VSS brs_sw_cs
xci2p g2p y2p sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=1
xci2n g2n y2n sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=1
* second ota unchopped, its chopper held straight
xota2 g2n g2p y2p y2n m2 m2 VCM IBN2 VDD VSS VDD VSS brs_ota
xsr2p g2p y2p MRST VDD VSS brs_sw_cs
xsr2n g2n y2n MRST VDD VSS brs_sw_cs

* quantizer and bit register
* the comparator fires on the rising CLK edge, while P2 still holds the second integrator, and
* the flop takes its decision on the rising edge of P1, a few ns later
xblat CLK VSS VSS VDD VDD lat sky130_fd_sc_hd__clkbuf_2
xcmp y2p y2n lat cmpp cmpn VDD VSS brs_sarm
xfbit cmpp P1 VDD BIT VDD VSS brs_dff
xbitb BIT VSS VSS VDD VDD BITB sky130_fd_sc_hd__inv_2

* wire-load estimates
cwi1p i1p VSS 20f
cwi1n i1n VSS 20f
cwd1p d1p VSS 20f
cwd1n d1n VSS 20f
cwt1p t1p VSS 20f
cwt1n t1n VSS 20f
cwg1p g1p VSS 30f
cwg1n g1n VSS 30f
cwa1p a1p VSS 10f
cwa1n a1n VSS 10f
cwy1p y1p VSS 40f
cwy1n y1n VSS 40f
cwi2p i2p VSS 15f
cwi2n i2n VSS 15f
cwd2p d2p VSS 15f
cwd2n d2n VSS 15f
cwt2p t2p VSS 15f
cwt2n t2n VSS 15f
cwg2p g2p VSS 20f
cwg2n g2n VSS 20f
cwy2p y2p VSS 30f
cwy2n y2n VSS 30f
cwch ch VSS 20f
cwchb chb VSS 20f
cwchi chi VSS 20f
cwchib chib VSS 20f
cwlat lat VSS 10f
cwcmp cmpp VSS 5f
cwbitb BITB VSS 20f
.ends
