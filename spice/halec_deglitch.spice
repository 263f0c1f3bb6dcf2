* HALEC en filter: RC low-pass into a Schmitt trigger, so that a pulse on en clears every register or none
.subckt halec_deglitch vdd vss en en_clean

* low-pass, about 8 ns at tt
* A narrow pulse never crosses the low threshold. A wider one gives an output
* pulse of at least the time the filter takes from the low to the high
* threshold, far longer than any flip-flop's minimum clear.
xrf en filt vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm: 8 ns with 40 fF
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF

* Schmitt trigger, inverting
xsp1 spm filt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thresholds near vdd/3 and 2 vdd/3
xsp2 sch filt spm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 spm sch vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, wide: fast flip near threshold
xsn1 snm filt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ thresholds near vdd/3 and 2 vdd/3
xsn2 sch filt snm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn3 snm sch vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, wide: fast flip near threshold

* output inverter for the sequencer's clears and bias_en
xop en_clean sch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 fF in a few ns
xon en_clean sch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends halec_deglitch
