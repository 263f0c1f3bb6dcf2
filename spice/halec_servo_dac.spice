* HALEC DC servo charge DAC: coarse binary units and the fine unit on the summing nodes
.subckt halec_servo_dac vdd vss sump sumn vref vfine phi1 phi1_b phi2 phi2_b
+ code0 code1 code2 code3 code4 sign

* phase decode
* Phase 1 alone, phase 2 alone and the reset mode (both phases high) are told apart,
* so that no unit is driven high and low at once and every unit in use sits at vref
* while the summing nodes are held, as the Cin plates sit at the electrodes' mean.
xone phi1 phi2_b vss vss vdd vdd one sky130_fd_sc_hd__and2_1
xtwo phi2 phi1_b vss vss vdd vdd two sky130_fd_sc_hd__and2_1
xrst phi1 phi2 vss vss vdd vdd rst sky130_fd_sc_hd__and2_1
xsignb sign vss vss vdd vdd sign_b sky130_fd_sc_hd__inv_1
* sump side high in phase 1 for a positive code, sumn side the other way round
xhigh one sign two sign_b vss vss vdd vdd high sky130_fd_sc_hd__a22o_1
xlow two sign one sign_b vss vss vdd vdd low sky130_fd_sc_hd__a22o_1

* per-bit gates
xph0 high code0 vss vss vdd vdd ph0_b sky130_fd_sc_hd__nand2_1
xpl0 low code0 vss vss vdd vdd pl0 sky130_fd_sc_hd__and2_1
xnh0 low code0 vss vss vdd vdd nh0_b sky130_fd_sc_hd__nand2_1
xnl0 high code0 vss vss vdd vdd nl0 sky130_fd_sc_hd__and2_1
xm0 rst code0 vss vss vdd vdd m0 sky130_fd_sc_hd__and2_1
xm0b rst code0 vss vss vdd vdd m0_b sky130_fd_sc_hd__nand2_1
xph1 high code1 vss vss vdd vdd ph1_b sky130_fd_sc_hd__nand2_1
xpl1 low code1 vss vss vdd vdd pl1 sky130_fd_sc_hd__and2_1
xnh1 low code1 vss vss vdd vdd nh1_b sky130_fd_sc_hd__nand2_1
xnl1 high code1 vss vss vdd vdd nl1 sky130_fd_sc_hd__and2_1
xm1 rst code1 vss vss vdd vdd m1 sky130_fd_sc_hd__and2_1
xm1b rst code1 vss vss vdd vdd m1_b sky130_fd_sc_hd__nand2_1
xph2 high code2 vss vss vdd vdd ph2_b sky130_fd_sc_hd__nand2_1
xpl2 low code2 vss vss vdd vdd pl2 sky130_fd_sc_hd__and2_1
xnh2 low code2 vss vss vdd vdd nh2_b sky130_fd_sc_hd__nand2_1
xnl2 high code2 vss vss vdd vdd nl2 sky130_fd_sc_hd__and2_1
xm2 rst code2 vss vss vdd vdd m2 sky130_fd_sc_hd__and2_1
xm2b rst code2 vss vss vdd vdd m2_b sky130_fd_sc_hd__nand2_1
xph3 high code3 vss vss vdd vdd ph3_b sky130_fd_sc_hd__nand2_1
xpl3 low code3 vss vss vdd vdd pl3 sky130_fd_sc_hd__and2_1
xnh3 low code3 vss vss vdd vdd nh3_b sky130_fd_sc_hd__nand2_1
xnl3 high code3 vss vss vdd vdd nl3 sky130_fd_sc_hd__and2_1
xm3 rst code3 vss vss vdd vdd m3 sky130_fd_sc_hd__and2_1
xm3b rst code3 vss vss vdd vdd m3_b sky130_fd_sc_hd__nand2_1
xph4 high code4 vss vss vdd vdd ph4_b sky130_fd_sc_hd__nand2_1
xpl4 low code4 vss vss vdd vdd pl4 sky130_fd_sc_hd__and2_1
xnh4 low code4 vss vss vdd vdd nh4_b sky130_fd_sc_hd__nand2_1
xnl4 high code4 vss vss vdd vdd nl4 sky130_fd_sc_hd__and2_1
xm4 rst code4 vss vss vdd vdd m4 sky130_fd_sc_hd__and2_1
xm4b rst code4 vss vss vdd vdd m4_b sky130_fd_sc_hd__nand2_1

* coarse units, 50 fF each (w = l = 4.85 um), bit k holds 2^k units a side
* A bit that is clear leaves its plates floating, so that the unit adds only its
* bottom-plate parasitic to the summing node and no noise gain.
xcp0 sump bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF: 10.1 to 12.4 mV of offset a unit over 1.62 to 1.98 V
xcn0 sumn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp1a sump bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp1b sump bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn1a sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn1b sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp2 sump bp2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ bits 2 to 4 in the array's 200 fF units
xcn2 sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp3a sump bp3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp3b sump bp3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn3a sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn3b sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4a sump bp4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4b sump bp4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4c sump bp4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4d sump bp4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4a sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4b sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4c sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4d sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* drive switches, bits 0 to 2
* 0.42/0.15: under 15 kOhm at tt, 3 ns against 200 fF
xsph0 bp0 ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl0 bp0 pl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn0 bp0 m0 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp0 bp0 m0_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh0 bn0 nh0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl0 bn0 nl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn0 bn0 m0 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp0 bn0 m0_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsph1 bp1 ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl1 bp1 pl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn1 bp1 m1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp1 bp1 m1_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh1 bn1 nh1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl1 bn1 nl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn1 bn1 m1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp1 bn1 m1_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsph2 bp2 ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl2 bp2 pl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn2 bp2 m2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp2 bp2 m2_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh2 bn2 nh2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl2 bn2 nl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn2 bn2 m2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp2 bn2 m2_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive switches, bits 3 and 4
* 1/0.15: 800 fF settles in under 30 ns at tt
xsph3 bp3 ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl3 bp3 pl3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmn3 bp3 m3 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmp3 bp3 m3_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnh3 bn3 nh3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl3 bn3 nl3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmn3 bn3 m3 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmp3 bn3 m3_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsph4 bp4 ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl4 bp4 pl4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmn4 bp4 m4 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmp4 bp4 m4_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnh4 bn4 nh4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl4 bn4 nl4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmn4 bn4 m4 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmp4 bn4 m4_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine unit, 200 fF a side, its plate between vfine and vref
* The sump unit takes vfine in phase 1 alone and vref in phase 2 and in the reset
* mode, the sumn unit the other way round, so vfine above vref cancels a positive offset.
xone_b one vss vss vdd vdd one_b sky130_fd_sc_hd__inv_1
xtwo_b two vss vss vdd vdd two_b sky130_fd_sc_hd__inv_1
xcfp sump fp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ one array unit: a = Cf/Cin = 1/40 exactly
xcfn sumn fn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* 0.42/0.15 gates: 200 fF settles in a few ns
xfpvn fp one vfine vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpvp fp one_b vfine vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfprn fp phi2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfprp fp phi2_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnvn fn two vfine vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnvp fn two_b vfine vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnrn fn phi1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnrp fn phi1_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends halec_servo_dac
