* HALEC core: chopped OTA, choppers, pseudo-resistors and capacitor array

* sump and sumn are ports so that the static benches can give the drawn core a DC path.
.subckt halec_core vdd vss inp inn outp outn phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b
+ rst_sum pd vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb sump sumn

* input modulator
* Phase 1 puts inn on the Cin of sump and inp on the Cin of sumn, so that the
* inverting OTA gives outp - outn = +40 (inp - inn).
xchop_in vdd vss inp inn cin_n cin_p phi1 phi1_b phi2 phi2_b halec_chop_in

* capacitor array
xcaps cin_p cin_n sump sumn cfb_p cfb_n halec_caps

* summing-node bias and reset
xpseudo vdd vss sump sumn vcm_in rst_sum halec_pseudores

* OTA
xstage1 vdd vss sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas halec_stage1
xstage2 vdd vss o1p o1n outp outn pd ib_stage2 halec_stage2
xcmfb vdd vss outp outn vcm_out vcmfb ib_cmfb halec_cmfb

* feedback remodulator
xchop_fb vdd vss outp outn cfb_p cfb_n phi1 phi1_b phi2 phi2_b halec_chop_fb

.ends halec_core
