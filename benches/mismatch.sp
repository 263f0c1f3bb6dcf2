mismatch: HALEC core with bias and clock generator, zero input then a 0.2 V common-mode step

.include benches/chopped_core.inc

* electrodes: 2 kOhm each, no differential input, common mode stepped by 0.2 V
vcommon ecm 0 pwl(0 {vdd/2} 0.3m {vdd/2} 0.301m {vdd/2+0.2})
relectrode_p ecm inp 2k
relectrode_n ecm inn 2k

.control
set num_threads=1
save ecm outp outn
tran 50n 0.5m 0 1u
let vod = v(outp) - v(outn)
wrdata mismatch.txt vod ecm
.endc
.end
