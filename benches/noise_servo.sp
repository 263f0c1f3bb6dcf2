noise_servo: HALEC core blocks, bias and the DC servo at full code with the switches held in phase 1, input-referred noise estimate

* As benches/noise.sp, with every coarse unit of the servo driven (code 31, the largest
* capacitance that the servo adds to the summing nodes).

.include benches/static_core.inc

* bias, split by where its noise enters
* vcm_in reaches the core only at the summing nodes, through the pseudo-resistors
* and the junctions of their wells, so its noise enters ahead of the demodulator
* and the chopper moves it to 50 kHz. A second bias block drives vcm_in alone,
* which lets benches/noise_split.py take its devices at 50 kHz and those of the
* first block, which feeds every other line, at 1 Hz.
xbias vdd vss bias_en bias_en_b vss vcm_in_unused vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias
xbias_cm vdd vss bias_en bias_en_b_cm vss vcm_in vcm_out_cm ib_tail_cm ib_pcas_cm ib_sink_cm ib_ncas_cm
+ ib_stage2_cm ib_cmfb_cm halec_bias
* The second block's NMOS cascode gate needs the stage-1 reference diode as its
* load: left open it rises to vdd and lifts vcm_in by 0.3 to 0.7 V, which puts
* the tail near triode. This copy must follow xmncasbd1 to xmncasbd4 of halec_stage1.
xcm_ncasbd1 ib_ncas_cm ib_ncas_cm cm_ncasb_mid1 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xcm_ncasbd2 cm_ncasb_mid1 ib_ncas_cm cm_ncasb_mid2 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xcm_ncasbd3 cm_ncasb_mid2 ib_ncas_cm cm_ncasb_mid3 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xcm_ncasbd4 cm_ncasb_mid3 ib_ncas_cm vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* outputs straight into chop_fb and the CMFB
vfeed_p outp feed_p 0
vfeed_n outn feed_n 0
vsense_p outp sense_p 0
vsense_n outn sense_n 0

.include spice/halec_servo.spice

* servo: full code unless the run sets another, positive sign, comparators on
* The integrator is held in its reset, a follower of vref. Holding, its virtual ground
* has no DC path and the operating point would leave it anywhere; the noise gain from
* the OTA to vfine is one either way.
.param code = 31
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vmode_on mode_on 0 {vdd}
vmode_off mode_off 0 0
xservo vdd vss sump sumn outp outn phi1 phi1_b phi2 phi2_b code0 code1 code2 code3 code4 mode_on
+ mode_off mode_off mode_on bias_en ib_cmfb above below vfine halec_servo

* coarse plates tied to vref by 1 GOhm, without noise
* A clear bit leaves its plate floating, and in .noise that node reaches the summing
* node at 1 Hz through nothing but the open switches' tiny conductances, which let the
* main bias's noise through (42.6 nV/rtHz at 1 Hz with code 0). Whatever reaches a
* summing node at baseband this way is moved to 50 kHz by the demodulator, so the
* static bench ties the plates; at 50 kHz 1 GOhm is 15 times a 50 fF unit's impedance.
rplate_p0 xservo.xdac.bp0 xservo.vref 1g noisy=0
rplate_p1 xservo.xdac.bp1 xservo.vref 1g noisy=0
rplate_p2 xservo.xdac.bp2 xservo.vref 1g noisy=0
rplate_p3 xservo.xdac.bp3 xservo.vref 1g noisy=0
rplate_p4 xservo.xdac.bp4 xservo.vref 1g noisy=0
rplate_n0 xservo.xdac.bn0 xservo.vref 1g noisy=0
rplate_n1 xservo.xdac.bn1 xservo.vref 1g noisy=0
rplate_n2 xservo.xdac.bn2 xservo.vref 1g noisy=0
rplate_n3 xservo.xdac.bn3 xservo.vref 1g noisy=0
rplate_n4 xservo.xdac.bn4 xservo.vref 1g noisy=0

.control
set num_threads=1
op
let vod_mv = 1000 * (v(outp) - v(outn))
echo "outputs_mv = $&vod_mv"
alter vid acmag = 1
noise v(outp,outn) vid lin 1 50k 50k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_50khz = $&vn_nv"

* per-device contributions for the 1 Hz estimate
set wr_vecnames
set wr_singlescale
wrdata noise_50khz.txt all
alter rdc_in_p = 2.5e12
alter rdc_in_n = 2.5e12
alter rdc_fb_p = 100e12
alter rdc_fb_n = 100e12
alter lpseudo_p = 1e15
alter lpseudo_n = 1e15
op
let vod_1hz_mv = 1000 * (v(outp) - v(outn))
echo "outputs_1hz_mv = $&vod_1hz_mv"
noise v(outp,outn) vid lin 1 1 1 1
setplot noise2
wrdata noise_1hz.txt all
.endc
.end
