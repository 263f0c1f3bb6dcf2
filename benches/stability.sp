stability: HALEC core blocks with the switches held in phase 1, differential and common-mode loop gains

* Loop gains by Middlebrook's double injection. Zero-volt probes sit between the
* outputs and the blocks they feed (chop_fb for the differential loop, the CMFB
* for the common-mode loop), which lie inside halec_core, so the bench wires the
* core's blocks as halec_core does. A voltage run and a current run at each probe
* pair give Tv and Ti, which benches/measure.py combines into the loop gain.

.include benches/static_core.inc
xbias vdd vss bias_en bias_en_b vss vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias

* differential probes ahead of chop_fb
vprobe_p feed_p outp dc 0 ac 0
vprobe_n feed_n outn dc 0 ac 0
iprobe_p 0 feed_p dc 0 ac 0
iprobe_n 0 feed_n dc 0 ac 0

* common-mode probes ahead of the CMFB
vsense_p sense_p outp dc 0 ac 0
vsense_n sense_n outn dc 0 ac 0
isense_p 0 sense_p dc 0 ac 0
isense_n 0 sense_n dc 0 ac 0

.control
set num_threads=1
save outp outn feed_p feed_n sense_p sense_n vprobe_p#branch vprobe_n#branch vsense_p#branch vsense_n#branch

foreach case 0 1
  if $case = 1
    alter vid dc = 0.01
  end
  op
  let apart_mv = 1000 * (v(outp) - v(outn))
  echo "outputs_{$case}_mv = $&apart_mv"

  * differential: voltage run, then current run
  alter vprobe_p acmag = 0.5
  alter vprobe_n acmag = 0.5
  alter vprobe_n acphase = 180
  ac dec 20 1 100meg
  let tv = -(v(outp) - v(outn)) / (v(feed_p) - v(feed_n))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata stability_dm_{$case}_v.txt tv_re tv_im
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 0.5
  alter iprobe_n acmag = 0.5
  alter iprobe_n acphase = 180
  ac dec 20 1 100meg
  let back = -(i(vprobe_p) - i(vprobe_n))
  let ti = -back / (back + 1)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata stability_dm_{$case}_i.txt ti_re ti_im
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0

  * common mode: voltage run, then current run
  alter vsense_p acmag = 0.5
  alter vsense_n acmag = 0.5
  ac dec 20 1 100meg
  let tv = -(v(outp) + v(outn)) / (v(sense_p) + v(sense_n))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata stability_cm_{$case}_v.txt tv_re tv_im
  alter vsense_p acmag = 0
  alter vsense_n acmag = 0
  alter isense_p acmag = 0.5
  alter isense_n acmag = 0.5
  ac dec 20 1 100meg
  let back = -(i(vsense_p) + i(vsense_n))
  let ti = -back / (back + 1)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata stability_cm_{$case}_i.txt ti_re ti_im
  alter isense_p acmag = 0
  alter isense_n acmag = 0
end
.endc
.end
