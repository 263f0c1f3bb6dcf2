* HALEC DC servo reference ladder and window comparators on the fine integrator
.subckt halec_servo_win vdd vss vfine vref en_servo ib_servo above below

* ladder, 2:1:1:2 units of 1 MOhm
* The window is vdd/2 +- vdd/6 and one coarse step moves vfine by vdd/4, so a step
* taken at either edge of the window lands vfine inside it, vdd/12 past the middle.
xlad1 lad_top vdd vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm a unit: 0.3 uA at 1.8 V
xlad2 th_hi lad_top vss sky130_fd_pr__res_high_po w=0.35 l=1000
xlad3 vref th_hi vss sky130_fd_pr__res_high_po w=0.35 l=1000
xlad4 th_lo vref vss sky130_fd_pr__res_high_po w=0.35 l=1000
xlad5 lad_bot th_lo vss sky130_fd_pr__res_high_po w=0.35 l=1000
xlad6 lad_sw lad_bot vss sky130_fd_pr__res_high_po w=0.35 l=1000
xladen lad_sw en_servo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF: holds vref against the fine unit's charge at each edge

* bias
xmref pb ib_servo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=2 ps=2 $ 0.25 uA from the CMFB's reference
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.88 ps=3.88 $ gm/ID 12, 0.25 uA

* upper comparator: NMOS pair, high when vfine is above th_hi
xhtail htail ib_servo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=2 ps=2 $ 0.25 uA
xhn1 hd1 vfine htail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 21, 0.125 uA
xhn2 hout th_hi htail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp1 hd1 hd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 10: gain
xhp2 hout hd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pair's mirror has the diode on the vfine side, so hout rises with vfine.

* lower comparator: PMOS pair, high when vfine is below th_lo
xltail ltail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.88 ps=3.88 $ 0.25 uA
xlp1 ld1 th_lo ltail ltail sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 18, 0.125 uA
xlp2 lout vfine ltail ltail sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln1 ld1 ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 10: gain
xln2 lout ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stages
* A one-stage comparator's output reaches no further than its tail, which follows the
* lower input: at fast, with vfine far below th_lo, lout stopped near 0.5 V and never
* crossed the inverter's threshold (servo_window). Each comparator gets a common-source
* stage that swings rail to rail.
xhcs hout2 hout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against its 0.25 uA load at every corner
xhld hout2 ib_servo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=2 ps=2 $ 0.25 uA
xlcs lout2 lout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against its 0.25 uA load at every corner
xlld lout2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.88 ps=3.88 $ 0.25 uA

* outputs held low in power-down, where the comparators lose their bias
* The first stages are pulled low, which leaves the lower second stage off, and both
* second-stage outputs are pulled high.
xenb en_servo vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xhclr hout en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlclr lout en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhset hout2 en_servo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlset lout2 en_servo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbuf hout2 vss vss vdd vdd above sky130_fd_sc_hd__inv_1
xlbuf lout2 vss vss vdd vdd below sky130_fd_sc_hd__inv_1

.ends halec_servo_win
