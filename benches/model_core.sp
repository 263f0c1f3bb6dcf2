model_core: HALEC core blocks held static in phase 1 and the capacitor array, parameters of the model

* The model's amplifier is the OTA seen between the summing nodes and the outputs, A(f), and
* its feedback factor is taken from the differential loop gain by Middlebrook's double
* injection ahead of chop_fb, as in the stability bench. The demodulator sits inside the
* first stage, so the chopped loop's gain at baseband is the static OTA's own baseband gain,
* and A(f) is read from 10 uHz up. The noise is the static-phase estimate at the chopper
* frequency, which the demodulator brings down to baseband.

* 1 POhm from every node to ground, 40 times the DC-path resistors, so that a plate left
* floating (one Cin unit off its summing node) still has an operating point.
.option rshunt=1e15
.include benches/static_core.inc
xbias vdd vss bias_en bias_en_b vss vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias

* differential probes ahead of chop_fb, straight into the CMFB
vprobe_p feed_p outp dc 0 ac 0
vprobe_n feed_n outn dc 0 ac 0
iprobe_p 0 feed_p dc 0 ac 0
iprobe_n 0 feed_n dc 0 ac 0
vsense_p outp sense_p 0
vsense_n outn sense_n 0

* capacitor array alone, one array for each driven plate, summing nodes held at 0 V
vpp_p p_sump 0 0
vpp_n p_sumn 0 0
vp_drive p_drive 0 0 ac 1
xarray_p p_drive 0 p_sump p_sumn 0 0 halec_caps
vnn_p n_sump 0 0
vnn_n n_sumn 0 0
vn_drive n_drive 0 0 ac 1
xarray_n 0 n_drive n_sump n_sumn 0 0 halec_caps
vfp_p fp_sump 0 0
vfp_n fp_sumn 0 0
vfp_drive fp_drive 0 0 ac 1
xarray_fp 0 0 fp_sump fp_sumn fp_drive 0 halec_caps
vfn_p fn_sump 0 0
vfn_n fn_sumn 0 0
vfn_drive fn_drive 0 0 ac 1
xarray_fn 0 0 fn_sump fn_sumn 0 fn_drive halec_caps

.control
set num_threads=1

* input noise at the chopper frequency
alter vid acmag = 1
noise v(outp,outn) vid lin 1 50k 50k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_50khz = $&vn_nv"
alter vid acmag = 0

save outp outn sump sumn feed_p feed_n vprobe_p#branch vprobe_n#branch vpp_p#branch vpp_n#branch vnn_p#branch vnn_n#branch vfp_p#branch vfp_n#branch vfn_p#branch vfn_n#branch
op
let vod_mv = 1000 * (v(outp) - v(outn))
echo "outputs_mv = $&vod_mv"

* open-loop gain from the summing nodes to the outputs
alter vid acmag = 1
ac dec 10 10u 10meg
let gain = (v(outp) - v(outn)) / (v(sump) - v(sumn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata model_core_gain.txt gain_re gain_im
let closed = v(outp) - v(outn)
let closed_re = real(closed)
let closed_im = imag(closed)
wrdata model_core_closed.txt closed_re closed_im
alter vid acmag = 0

* differential loop gain: voltage run, then current run
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
alter vprobe_n acphase = 180
ac dec 10 10u 10meg
let tv = -(v(outp) - v(outn)) / (v(feed_p) - v(feed_n))
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata model_core_loop_v.txt tv_re tv_im
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter iprobe_n acphase = 180
ac dec 10 10u 10meg
let back = -(i(vprobe_p) - i(vprobe_n))
let ti = -back / (back + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata model_core_loop_i.txt ti_re ti_im
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0


* Cin and Cfb onto each summing node, from the array's charges at 1 kHz
ac lin 1 1k 1k
let w = 2 * pi * 1k
let cin_pp = abs(i(vpp_p)) / w
let cin_np = abs(i(vnn_p)) / w
let cin_nn = abs(i(vnn_n)) / w
let cin_pn = abs(i(vpp_n)) / w
let cfb_pp = abs(i(vfp_p)) / w
let cfb_np = abs(i(vfn_p)) / w
let cfb_nn = abs(i(vfn_n)) / w
let cfb_pn = abs(i(vfp_n)) / w
print cin_pp cin_np cin_nn cin_pn cfb_pp cfb_np cfb_nn cfb_pn
.endc
.end
