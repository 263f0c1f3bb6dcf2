ota_layout: CMFB averaging resistance and second-stage power-down clamp, on the drawn cells

* CMFB: outputs 0.2 V apart around vdd/2, 0.5 uA of bias
bcm cm 0 v = {vdd}/2
bop outp_drive 0 v = {vdd}/2 + 0.1
bon outn 0 v = {vdd}/2 - 0.1
vmeas outp_drive outp 0
iref vdd ib_cmfb 0.5u
xcmfb vdd 0 outp outn cm vcmfb ib_cmfb halec_cmfb

* second stage powered down, no bias current
vpd pd 0 {vdd}
xstage2 vdd 0 o1p o1n outp2 outn2 pd ib_stage2 halec_stage2

vdd vdd 0 {vdd}

.control
set num_threads=1
save i(vmeas) vdd outp2 outn2 o1p o1n
op
let rav_mohm = 0.1 / i(vmeas) / 1e6
echo "cmfb_rav_mohm = $&rav_mohm"
* both clamps as fractions of vdd: outputs at vss, first-stage outputs at vdd
let clamp = 1 - v(outp2) / v(vdd)
if 1 - v(outn2) / v(vdd) < clamp
  let clamp = 1 - v(outn2) / v(vdd)
end
if v(o1p) / v(vdd) < clamp
  let clamp = v(o1p) / v(vdd)
end
if v(o1n) / v(vdd) < clamp
  let clamp = v(o1n) / v(vdd)
end
echo "stage2_pd_clamp = $&clamp"
.endc
.end
