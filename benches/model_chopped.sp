model_chopped: HALEC core with bias and clock generator, DC electrode voltage reversed once

.include benches/chopped_core.inc

* electrodes: 2 kOhm each, +5 mV until 305 us, then -5 mV
vcommon ecm 0 {vdd/2}
vdrive vid 0 pwl(0 5m 305u 5m 306u -5m)
eelectrode_p elp ecm vid 0 0.5
eelectrode_n eln ecm vid 0 -0.5
relectrode_p elp inp 2k
relectrode_n eln inn 2k

.control
set num_threads=1
* The clock generator is the only logic here, and benches/model.py checks that
* phase 1 rises once a chopper period, so trapezoidal integration is safe.
option method=trap
save vid outp outn phi1
tran 50n 0.505m 0 1u
let vod = v(outp) - v(outn)
wrdata model_chopped.txt vid vod phi1
.endc
.end
