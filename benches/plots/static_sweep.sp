static_sweep: HALEC core blocks and bias with the switches held in phase 1, closed-loop gain and input noise swept for the datasheet

* The same static circuit as the noise and stability benches, its loop closed
* through chop_fb and the CMFB as in the noise bench. ngspice has no periodic
* noise analysis, so the input noise is the static phase's: below about 10 kHz
* it holds the input pair's and sinks' flicker, which the chopper moves to
* 50 kHz, and the figure at 50 kHz is the estimate of the chopped floor.

.include benches/static_core.inc
xbias vdd vss bias_en bias_en_b vss vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias

* outputs straight into chop_fb and the CMFB
vfeed_p outp feed_p 0
vfeed_n outn feed_n 0
vsense_p outp sense_p 0
vsense_n outn sense_n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vod_mv = 1000 * (v(outp) - v(outn))
echo "outputs_mv = $&vod_mv"
alter vid acmag = 1

ac dec 20 1 1meg
let gain_db = db(v(outp) - v(outn))
let gain_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata static_gain.txt gain_db gain_deg
meas ac gain_100hz find gain_db at=100
let gain_100 = 10^(gain_100hz / 20)
echo "gain_100hz = $&gain_100"

noise v(outp,outn) vid dec 10 1 1meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
wrdata static_noise.txt vn_nv
noise v(outp,outn) vid lin 1 50k 50k 1
setplot noise3
let vn_50k = inoise_spectrum * 1e9
echo "vn_50khz = $&vn_50k"
.endc
.end
