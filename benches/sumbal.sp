sumbal: DC balance of the HALEC summing nodes against vcm_in, with no DC path but the pseudo-resistors

* The caps pass no DC, so only the pseudo-resistors, the reset switches and the
* junctions on each summing node set its DC level. ngspice's default gmin would
* add about 1 TOhm from every junction to ground, so gmin is cut to 1e-16.

* supply, bias on, reset off, phases held in phase 1
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_en bias_en 0 {vdd}
vrst_sum rst_sum 0 0
vdem1 dem1 0 {vdd}
vdem1_b dem1_b 0 0
vdem2 dem2 0 0
vdem2_b dem2_b 0 {vdd}

* bias, summing-node bias, capacitor array and first stage
* The first stage loads the summing nodes with the input pair's gates. Its
* outputs and vcmfb are held, because the differential loop has no DC path here
* and the open-loop operating point does not converge with gmin this low.
xbias vdd vss bias_en bias_en_b vss vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias
xpseudo vdd vss sump sumn vcm_in rst_sum halec_pseudores
xcaps plates plates sump sumn plates plates halec_caps
vplates plates 0 {vdd/2}
xstage1 vdd vss sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas halec_stage1
vo1p o1p 0 {vdd/2}
vo1n o1n 0 {vdd/2}
vvcmfb vcmfb 0 {vdd/2}
rstage2 ib_stage2 0 1meg
rcmfb ib_cmfb 0 1meg
rvcm_out vcm_out 0 1g

* well junctions that halec_pseudores leaves out, with the drawn areas
* The kit has no n-well diode in its continuous models, so its p-substrate to
* deep n-well diode stands in for the pseudo-resistors' n-well at vcm_in. The
* p-well to deep n-well diode stopped every operating point from converging, so
* the reset switches' isolated p-well (12 um2) is left out.
xwell vss vcm_in sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=64 perim=32

* current the pseudo-resistors carry 50 mV either side of vcm_in
eprobe probe_base 0 vcm_in 0 1
vprobe_up probe_up probe_base dc 0.05
vprobe_down probe_down probe_base dc -0.05
xprobe vdd vss probe_up probe_down vcm_in rst_sum halec_pseudores

* the first cut's leak: an NMOS switch drain of the same size facing the
* substrate, held at vcm_in
vleak leak_drain probe_base dc 0
xleak leak_drain vss probe_base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
option gmin=1e-16
* no transient fallback: a failed operating point must fail the run
optran 1 1 1 0 0 0
save sump sumn vcm_in i(vprobe_up) i(vprobe_down) i(vleak)
op
let vcm_mv = 1000 * v(vcm_in)
let sump_mv = 1000 * (v(sump) - v(vcm_in))
let sumn_mv = 1000 * (v(sumn) - v(vcm_in))
echo "vcm_in $&vcm_mv mV, sump $&sump_mv mV and sumn $&sumn_mv mV from it"
let balance_mv = max(abs(sump_mv), abs(sumn_mv))
echo "balance_mv = $&balance_mv"
let up_pa = abs(i(vprobe_up)) * 1e12
let down_pa = abs(i(vprobe_down)) * 1e12
let pseudo_pa = min(up_pa, down_pa)
let leak_pa = abs(i(vleak)) * 1e12
echo "pseudo-resistor current at +50 mV $&up_pa pA, at -50 mV $&down_pa pA, first-cut switch leak $&leak_pa pA"
echo "pseudo_pa = $&pseudo_pa"
let carry_ratio = pseudo_pa / leak_pa
echo "carry_ratio = $&carry_ratio"
.endc
.end
