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

* phase enables for the switch stacks
xhighb high vss vss vdd vdd high_b sky130_fd_sc_hd__inv_1
xlowb low vss vss vdd vdd low_b sky130_fd_sc_hd__inv_1
xrstb rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* code complements
* Each switch is a stack of a phase device and a code device, so that no gate is
* needed a bit. Every kit cell leaks 2 to 6 nA at ff, 100 C by its Liberty, and the
* held code must keep the power-down current within its row.
* long, minimum-width inverters: static, lower leakage than a kit cell
xcb0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb3p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb3n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb4p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb4n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* drive switch stacks, bits 0 to 2
* The code device sits on the plate, so that a floating unit sees only a static gate.
* The stacks to vref are lvt, 0.42/0.15 and 0.84/0.35, to pass vdd/2 at slow; they act only in the reset mode.
* 0.42/0.15, two in series: under 30 kOhm at tt, 6 ns against 200 fF
xsph0a ph0 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsph0b bp0 code0_b ph0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl0a pl0 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl0b bp0 code0 pl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn0a pmn0 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn0b bp0 code0 pmn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp0a pmp0 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspmp0b bp0 code0_b pmp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnh0a nh0 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh0b bn0 code0_b nh0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl0a nl0 high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl0b bn0 code0 nl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn0a nmn0 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn0b bn0 code0 nmn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp0a nmp0 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnmp0b bn0 code0_b nmp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsph1a ph1 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsph1b bp1 code1_b ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl1a pl1 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl1b bp1 code1 pl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn1a pmn1 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn1b bp1 code1 pmn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp1a pmp1 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspmp1b bp1 code1_b pmp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnh1a nh1 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh1b bn1 code1_b nh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl1a nl1 high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl1b bn1 code1 nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn1a nmn1 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn1b bn1 code1 nmn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp1a nmp1 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnmp1b bn1 code1_b nmp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsph2a ph2 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsph2b bp2 code2_b ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl2a pl2 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspl2b bp2 code2 pl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn2a pmn2 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn2b bp2 code2 pmn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp2a pmp2 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspmp2b bp2 code2_b pmp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnh2a nh2 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh2b bn2 code2_b nh2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl2a nl2 high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnl2b bn2 code2 nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn2a nmn2 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn2b bn2 code2 nmn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp2a nmp2 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnmp2b bn2 code2_b nmp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* drive switch stacks, bits 3 and 4
* 1/0.15, two in series: 800 fF settles in under 60 ns at tt
xsph3a ph3 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsph3b bp3 code3_b ph3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl3a pl3 low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl3b bp3 code3 pl3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmn3a pmn3 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn3b bp3 code3 pmn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp3a pmp3 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspmp3b bp3 code3_b pmp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnh3a nh3 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnh3b bn3 code3_b nh3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl3a nl3 high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl3b bn3 code3 nl3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmn3a nmn3 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn3b bn3 code3 nmn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp3a nmp3 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnmp3b bn3 code3_b nmp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsph4a ph4 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsph4b bp4 code4_b ph4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl4a pl4 low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspl4b bp4 code4 pl4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspmn4a pmn4 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmn4b bp4 code4 pmn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspmp4a pmp4 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspmp4b bp4 code4_b pmp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnh4a nh4 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnh4b bn4 code4_b nh4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl4a nl4 high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl4b bn4 code4 nl4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnmn4a nmn4 rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmn4b bn4 code4 nmn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnmp4a nmp4 rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnmp4b bn4 code4_b nmp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* fine unit, 200 fF a side, its plate between vfine and vref
* The sump unit takes vfine in phase 1 alone and vref in phase 2 and in the reset
* mode, the sumn unit the other way round, so vfine above vref cancels a positive offset.
xone_b one vss vss vdd vdd one_b sky130_fd_sc_hd__inv_1
xtwo_b two vss vss vdd vdd two_b sky130_fd_sc_hd__inv_1
xcfp sump fp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ one array unit: a = Cf/Cin = 1/40 exactly
xcfn sumn fn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* lvt gates, 0.42/0.15 and 0.84/0.35: they pass vdd/2 at slow, where standard ones nearly stop
xfpvn fp one vfine vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpvp fp one_b vfine vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfprn fp phi2 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfprp fp phi2_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfnvn fn two vfine vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnvp fn two_b vfine vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfnrn fn phi1 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnrp fn phi1_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends halec_servo_dac
