* HALEC beta-multiplier bias with gated start-up and common-mode references
.subckt halec_bias vdd vss bias_en bias_en_b rst_sum vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb

* enable inverter
* drives the OTA pull-downs
xinvp bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 0.25 uA a branch
* gm/ID 20, 0.25 uA: weak inversion
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4 units
xm2a pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 15, 0.25 uA: mirror unit, Vsg 1.1 V
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 x 50 um: n Vt ln 4 over 0.25 uA
xr1 rs r12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr2 r12 r23 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr3 r23 r34 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr4 r34 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* power-down clamps
xcp pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn nb bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up: kick stays high until the sense leg sees core current
* weak pull-up, tens of nA at ff
xpu1 kick bias_en_b pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu2 pu1 bias_en_b pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu3 pu2 bias_en_b pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu4 pu3 bias_en_b pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu5 pu4 bias_en_b pu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu6 pu5 bias_en_b pu6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu7 pu6 bias_en_b pu7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu8 pu7 bias_en_b pu8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu9 pu8 bias_en_b pu9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu10 pu9 bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, four units: outpulls the pull-up even at a tenth of the core current
xsn kick nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck kick bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* injector, pulls the PMOS gates down
xinj pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sunk outputs, 0.5 uA for the tail and 0.25 uA for the PMOS cascode gates
xtail1 ib_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 ib_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas1 ib_pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sourced outputs, 0.5 uA, and 0.25 uA for the NMOS cascode gates
xsink1 ib_sink pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 ib_sink pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncas1 ib_ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst21 ib_stage2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst22 ib_stage2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb1 ib_cmfb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb2 ib_cmfb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm_out divider
* Each diode has its well tied to its own source, so both see the same Vsg and the tap sits at exactly vdd/2.
xosp o0 bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Vsg = vdd/2, 0.1 uA at tt, moderate inversion at slow
xo1 o0 vcm_out vcm_out o0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2 vcm_out o2 o2 vcm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xosn o2 bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm_in from a replica of the input pair
* vcm_rep = folding-node level + a PTAT lift - the pair's Vsg, so that the tail sits a fixed
* lift above the folding nodes at every supply and temperature, whatever the pair's threshold.
xlsrc1 lift pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit: replica and lift currents
xlsrc2 lift pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep lift vcm_rep vcm_rep lift sky130_fd_pr__pfet_01v8_lvt w=7.1 l=4 ad=2.06 as=2.06 pd=14.78 ps=14.78 $ the pair's 0.14 uA a square at 0.25 uA, well at its source like the pair
* The replica's sink has a mirror of its own, ten times wider than the core unit, because vcm_rep
* falls to 0.08 V at sf, 1.62 V, -40 C and a core unit there leaves the sink under 50 mV of margin.
xrsrc nr pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit
xrsd nr nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 24, 0.25 uA: Vdsat 32 mV at sf, -40 C
xrepsnk vcm_rep nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xrsd

* vcm_in driver while rst_sum is high
* The Cin plates kick the summing nodes, and vcm_in through the reset switches, when the
* input phases close. The replica alone needs tens of us to pull vcm_in back, so a follower
* of 1 uA holds vcm_in at vcm_rep until rst_sum falls, and the replica drives it from then on.
* The follower draws nothing in power-down, because pb is then at vdd.
xrinvp rst_b rst_sum vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrinvn rst_b rst_sum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfen fsrc rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: a few mV of drop
xftail ftail pb fsrc vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four core units, 1 uA: 9 us for a 0.5 V kick on 17 pF
xfinp fload vcm_rep ftail ftail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 16 at 0.5 uA; lvt in its own well: vcm_in reaches 0.95 V at fs, 85 C
xfinn fout vcm_in ftail ftail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfld fload fload vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20 at 0.5 uA: saturated with vcm_in at 0.08 V
xflo fout fload vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The output is cut from vcm_in and its mirror held off while rst_sum is low, because the
* leakage of the lvt pair at Vgs = 0 (1 nA at fs, 85 C) would move the lift by 9 mV.
xfon vcm_in rst_sum fout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfop vcm_in rst_b fout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfoff fload rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcm_in joins vcm_rep once rst_sum has fallen
xjn vcm_in rst_b vcm_rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjp vcm_in rst_sum vcm_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* folding-node replica: the NMOS cascode's density under the stage-1 cascode gate
xfold vdd ib_ncas fold vss sky130_fd_pr__nfet_01v8 w=8 l=6.4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the stage-1 cascodes' W/L at 0.25 uA, kept 8 um wide to fit its row
xfsnk1 fold nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit: follower and lift currents
xfsnk2 fold nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 d1 fold vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 46 stripes of 50 um, 0.59 V at tt, PTAT: the tail keeps its room at 1.62 V, 85 C and the replica's sink at sf, -40 C
xrd2 d2 d1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd3 d3 d2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd4 d4 d3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd5 d5 d4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd6 d6 d5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd7 d7 d6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd8 d8 d7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd9 d9 d8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd10 d10 d9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd11 d11 d10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd12 d12 d11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd13 d13 d12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd14 d14 d13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd15 d15 d14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd16 d16 d15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd17 d17 d16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd18 d18 d17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd19 d19 d18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd20 d20 d19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd21 d21 d20 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd22 d22 d21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd23 lift d22 vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends halec_bias
