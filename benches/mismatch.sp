mismatch: HALEC core with bias and clock generator, zero input then a 0.2 V common-mode step

.include benches/chopped_core.inc

* electrodes: 2 kOhm each, no differential input, common mode stepped by 0.2 V
vcommon ecm 0 pwl(0 {vdd/2} 0.46m {vdd/2} 0.461m {vdd/2+0.2})
relectrode_p ecm inp 2k
relectrode_n ecm inn 2k

.control
set num_threads=1
* The clock generator is the only logic here, and measure.py counts its
* phase-1 edges, so a lost state fails the run. Trapezoidal integration takes
* about a quarter fewer steps than gear on this chopped core.
option method=trap
save ecm outp outn phi1
tran 50n 0.76m 0 1u
let vod = v(outp) - v(outn)
wrdata mismatch.txt vod ecm phi1
.endc
.end
