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
save vid outp outn
tran 50n 3.8m 0 1u
let vod = v(outp) - v(outn)
wrdata closed_loop.txt vid vod
.endc
.end
