ota_noise: input-referred noise of the closed-loop HALEC OTA at 50 kHz, switches static in phase 1
.param vcm_in=0.45

* supply, references and bias currents
vsupply vdd 0 {vdd}
vcmout vcm_out 0 {vdd/2}
vcmin vcm_in 0 {vcm_in}
itail ib_tail 0 0.5u
ipcas ib_pcas 0 0.25u
isink vdd ib_sink 0.5u
incas vdd ib_ncas 0.25u
istage2 vdd ib_stage2 0.5u
icmfb vdd ib_cmfb 0.5u

* phases held in phase 1, power-down low
vdem1 dem1_s 0 {vdd}
vdem1b dem1_b_s 0 0
vdem2 dem2_s 0 0
vdem2b dem2_b_s 0 {vdd}
vpd pd_s 0 0
rdem1 dem1_s dem1 1k
rdem1b dem1_b_s dem1_b 1k
rdem2 dem2_s dem2 1k
rdem2b dem2_b_s dem2_b 1k
rpd pd_s pd 1k

* OTA and capacitor array
xstage1 vdd 0 sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas halec_stage1
xstage2 vdd 0 o1p o1n outp outn pd ib_stage2 halec_stage2
xcmfb vdd 0 outp outn vcm_out vcmfb ib_cmfb halec_cmfb
xcaps cinp cinn sump sumn outp outn halec_caps
cloadp outp 0 5p
cloadn outn 0 5p

* differential electrode source, electrodes and input switches
vin input 0 dc 0 ac 1
eelp elp vcm_in input 0 0.5
eeln eln vcm_in input 0 -0.5
relp elp elp_sw 2k
reln eln eln_sw 2k
rswp elp_sw cinp 3k
rswn eln_sw cinn 3k

* summing-node bias and DC gain network of 40
* The DC network holds the outputs at vdd/2 in the operating point. Its 1 GOhm
* resistors add about 2 nV/rtHz at 50 kHz before the quadrature sum.
rbiasp sump vcm_in 10g
rbiasn sumn vcm_in 10g
rdcinp cinp sump 1g
rdcinn cinn sumn 1g
rdcfbp outp sump 40g
rdcfbn outn sumn 40g

.control
set num_threads=1
noise v(outp, outn) vin lin 1 50k 50k
let vn = 1e9 * inoise_spectrum
set vn_total = $&vn

* OTA alone, source and switch resistors shorted
alter relp = 1m
alter reln = 1m
alter rswp = 1m
alter rswn = 1m
noise v(outp, outn) vin lin 1 50k 50k
let ota = 1e9 * inoise_spectrum
echo "OTA alone, without the source and switch resistors: $&ota nV/rtHz"
echo "vn_50khz = $vn_total"
.endc
.end
