* HALEC core blocks held static in phase 1, with bias, electrodes and a DC path

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* switches static in phase 1, bias on, reset off
vbias_en bias_en 0 {vdd}
vrst_sum rst_sum 0 0
vphi1 phi1 0 {vdd}
vphi1_b phi1_b 0 0
vphi2 phi2 0 0
vphi2_b phi2_b 0 {vdd}
vdem1 dem1 0 {vdd}
vdem1_b dem1_b 0 0
vdem2 dem2 0 0
vdem2_b dem2_b 0 {vdd}

* electrodes: 2 kOhm each around vdd/2
vcommon ecm 0 {vdd/2}
vid vid 0 0
eelectrode_p elp ecm vid 0 0.5
eelectrode_n eln ecm vid 0 -0.5
relectrode_p elp inp 2k
relectrode_n eln inn 2k

* core blocks; each bench adds the bias
xchop_in vdd vss inp inn cin_n cin_p phi1 phi1_b phi2 phi2_b halec_chop_in
xcaps cin_p cin_n sump sumn cfb_p cfb_n halec_caps
xpseudo vdd vss pseudo_sump pseudo_sumn vcm_in rst_sum halec_pseudores
* links to the pseudo-resistors, a short here; the noise bench opens them for its
* 1 Hz run, where the pseudo-resistors would shunt the summing nodes at 85 C
lpseudo_p sump pseudo_sump 1n
lpseudo_n sumn pseudo_sumn 1n
xstage1 vdd vss sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas halec_stage1
xstage2 vdd vss o1p o1n outp outn bias_en_b ib_stage2 halec_stage2
xcmfb vdd vss sense_p sense_n vcm_out vcmfb ib_cmfb halec_cmfb
xchop_fb vdd vss feed_p feed_n cfb_p cfb_n phi1 phi1_b phi2 phi2_b halec_chop_fb

* ADC sampling capacitors
cload_p outp 0 5p
cload_n outn 0 5p

* DC path for the static loop
* With the switches still, Cfb passes no DC. Noiseless resistors from the
* electrodes and the outputs to the summing nodes, in the ratio of Cin to Cfb,
* give the loop a DC gain of 40 so that 10 mV at the electrodes sets the outputs
* 400 mV apart. They bypass chop_fb, and their corner is near 0.8 Hz.
rdc_in_p inn sump 25g noisy=0
rdc_in_n inp sumn 25g noisy=0
rdc_fb_p outp sump 1t noisy=0
rdc_fb_n outn sumn 1t noisy=0
