* HALEC DC servo fine integrator: switched-capacitor integrator of the differential output
.subckt halec_servo_int vdd vss outp outn vref vfine phi1 phi1_b phi2 phi2_b acq upd fine_rst ib_servo

* switch phases
* The output is sampled in phase 1 alone, at the end of which the chopper spikes of
* the previous edge have settled, and the charge is moved in phase 2 alone. acq
* clocks the fast capacitor every chopper period; upd clocks the slow one, also in acq.
xclock acq upd vss vss vdd vdd clocked sky130_fd_sc_hd__or2_1
xsslow phi1 phi2_b clocked vss vss vdd vdd smp_s sky130_fd_sc_hd__and3_1
xtslow phi2 phi1_b clocked vss vss vdd vdd xfr_s sky130_fd_sc_hd__and3_1
xsfast phi1 phi2_b acq vss vss vdd vdd smp_f sky130_fd_sc_hd__and3_1
xtfast phi2 phi1_b acq vss vss vdd vdd xfr_f sky130_fd_sc_hd__and3_1
xsslowb smp_s vss vss vdd vdd smp_s_b sky130_fd_sc_hd__inv_1
xtslowb xfr_s vss vss vdd vdd xfr_s_b sky130_fd_sc_hd__inv_1
xsfastb smp_f vss vss vdd vdd smp_f_b sky130_fd_sc_hd__inv_1
xtfastb xfr_f vss vss vdd vdd xfr_f_b sky130_fd_sc_hd__inv_1
xrstb fine_rst vss vss vdd vdd fine_rst_b sky130_fd_sc_hd__inv_1

* sampling capacitors
* Each one is charged between outp and outn and emptied into the integrator, which
* moves vfine by Cs/Ch of the differential output a transfer.
xcss sa_s sb_s sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF, the kit's smallest: corner near 0.22 Hz at tt against 7.3 pF with one update window every 64 clk_ref ticks
xcsf1 sa_f sb_f sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8 $ 2 x 1.45 pF: 0.4 a transfer against 7.3 pF, acquisition time constant near 38 us
xcsf2 sa_f sb_f sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8

* sampling and transfer switches, lvt transmission gates
* Standard-threshold gates near vdd/2 all but stopped at slow, 1.62 V, -40 C (servo_window:
* 0.16 of the output a period instead of 0.4), as the input chopper's did (R4).
* minimum lvt gates for the slow capacitor: 9.2 fF settles in ns, and they inject little on the virtual ground
* 2/0.15 and 4/0.35 lvt gates for the fast capacitor: 2.9 pF settles in under 1 us at slow
xssan outp smp_s sa_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssap outp smp_s_b sa_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssbn outn smp_s sb_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssbp outn smp_s_b sb_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsan vref xfr_s sa_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsap vref xfr_s_b sa_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsbn tee_s xfr_s sb_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsbp tee_s xfr_s_b sb_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfan outp smp_f sa_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfap outp smp_f_b sa_f vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbn outn smp_f sb_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfbp outn smp_f_b sb_f vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtfan vref xfr_f sa_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtfap vref xfr_f_b sa_f vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtfbn tee_f xfr_f sb_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtfbp tee_f xfr_f_b sb_f vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* virtual-ground side of the transfer switches
* Every device on the virtual ground is the inner half of a T-switch whose middle node
* sits at vref while it is open, and its wells (an isolated p-well for the NMOS) sit at
* vref, so that neither its channel nor its junctions see more than the OTA's error.
* At fast, 85 C the plain switches leaked 0.12 pA into the node.
xtsin sum xfr_s tee_s vref sky130_fd_pr__nfet_01v8_lvt w=1.65 l=0.15 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ 1.65/0.15: its channel charge cancels the PMOS's on the virtual ground (servo_corner, tt: standing output -57, -32 and -7 mV with 0.42, 1.0 and 1.5 um)
xtsip sum xfr_s_b tee_s vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsgn tee_s xfr_s_b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsgp tee_s xfr_s vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtfin sum xfr_f tee_f vref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the outer half
xtfip sum xfr_f_b tee_f vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtfgn tee_f xfr_f_b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtfgp tee_f xfr_f vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sampling capacitors emptied while the integrator is reset
* Otherwise a capacitor that has not sampled since power-up, or since its last use,
* dumps its stale charge at its first transfer (0.25 V on vfine in the first servo_corner run).
xcsan sa_s fine_rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcsap sa_s fine_rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcsbn sb_s fine_rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcsbp sb_s fine_rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfan sa_f fine_rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfap sa_f fine_rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfbn sb_f fine_rst vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfbp sb_f fine_rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating capacitor, top plate on the virtual ground
* Four units: the slow capacitor is the kit's smallest, so Ch sets the corner, and
* the pair's gate capacitance on the virtual ground gives the OTA's noise a gain of
* 1 + Cgate/Ch at vfine while the integrator holds.
xch1 sum vfine sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 x 1.82 pF: the kit's largest unit
xch2 sum vfine sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch3 sum vfine sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch4 sum vfine sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset of the integrator to vref, a T-switch as the transfer switches
* Standard threshold and L = 0.5 for charge injection. The middle node sits at vref while
* the reset is open, so the inner half never sees vfine's swing across it.
xrsn tee_r fine_rst vfine vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp tee_r fine_rst_b vfine vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsin sum fine_rst tee_r vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsip sum fine_rst_b tee_r vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsgn tee_r fine_rst_b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsgp tee_r fine_rst vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA, first stage: PMOS pair, NMOS mirror
* A single stage reached only 0.42 V above vref at tt, its input's level plus a threshold,
* short of the vdd/4 that one coarse step asks of vfine, so a second stage swings vfine
* to within a saturation voltage of either rail. The inverting input is the pair's gate
* on the diode side, since the second stage inverts.
xmref pb ib_servo vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the CMFB's 0.5 uA reference
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12, 0.5 uA, as the CMFB tail
xmtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA
xmp1 diode sum tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 18.5, 0.25 uA; 640 um2: flicker, which the fine unit passes at 1/40
xmp2 o1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 18.5, 0.25 uA

* mirror, four W = 2, L = 16 in series a side
* A stack of four gives L = 64 and 128 um2 a device, gm/ID near 7.6: the mirror's
* flicker at vfine falls as its gm over its area, which a single L = 16 device could not give.
xmn1a mir_a diode n1a vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1b n1a diode n1b vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1c n1b diode n1c vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1d n1c diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a mir_b diode n2a vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b n2a diode n2b vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c n2b diode n2c vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d n2c diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror chopper: the two stacks take turns as the diode
* The mirror's error then reaches vfine with the sign of the phase, the sump fine unit
* takes it in phase 1 alone and the sumn unit in phase 2 alone, and it cancels in the
* difference of the summing nodes. The pair is left unchopped: a chopper on the
* virtual ground swaps the pair's gate capacitance between it and vref at 50 kHz,
* a leak that the OTA's finite gain turns into a drift of vfine.
* The chopper turns only where a phase begins, set by phi1 and reset by phi2 (high in
* the reset mode), because a turn as phase 2 ends upset the virtual ground just as the
* transfer switches opened.
xturn1 phi2 turn_b vss vss vdd vdd turn sky130_fd_sc_hd__nor2_1
xturn2 phi1 turn vss vss vdd vdd turn_b sky130_fd_sc_hd__nor2_1
xturnb turn vss vss vdd vdd turn_n sky130_fd_sc_hd__inv_1
* lvt gates, 0.42/0.15 and 0.84/0.35: 0.25 uA each, equal drops in both branches
xcodan mir_a turn diode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcodap mir_a turn_n diode vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcoobn mir_b turn o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcoobp mir_b turn_n o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcodbn mir_b turn_n diode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcodbp mir_b turn diode vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcooan mir_a turn_n o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcooap mir_a turn o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OTA, second stage: NMOS common source, PMOS source, Miller capacitor with its nulling resistor
xmcs vfine o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, gm/ID 16, 0.5 uA: second pole near 1 MHz against 1.3 pF
xmsrc vfine pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA
xcc o1 ccz sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF: 490 kHz of gain-bandwidth, 70 deg in acquisition
xrz ccz vfine vss sky130_fd_pr__res_high_po w=0.35 l=130 $ 130 kOhm, 1/gm of the second stage: zero moved off the right half-plane

.ends halec_servo_int
