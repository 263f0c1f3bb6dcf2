closed_loop: HALEC core with bias and clock generator, 100 Hz and 2 kHz tones

.include benches/chopped_core.inc

* electrodes: 2 kOhm each, differential tones of 2.5 mV around vdd/2
vcommon ecm 0 {vdd/2}
vtone_low vid tone_mid sin(0 2.5m 100)
vtone_high tone_mid 0 sin(0 2.5m 2k)
eelectrode_p elp ecm vid 0 0.5
eelectrode_n eln ecm vid 0 -0.5
relectrode_p elp inp 2k
relectrode_n eln inn 2k

.control
set num_threads=1
* The clock generator is the only logic here, and measure.py counts its
* phase-1 edges, so a lost state fails the run. Trapezoidal integration takes
* about a quarter fewer steps than gear on this chopped core.
option method=trap
save vid outp outn phi1
tran 50n 2.85m 0 1u
let vod = v(outp) - v(outn)
wrdata closed_loop.txt vid vod phi1
.endc
.end
