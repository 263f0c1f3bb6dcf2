* HALEC macro with supply, clocks, electrodes and loads, for the whole-macro benches
* The deck that includes this gives en_src (ven) and the electrode offset vid (voffset).

.include spice/halec_core.spice
.include spice/halec.spice

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* en and clocks through 1 kOhm, 2 ns edges
ren en_src en 1k
.include benches/clocks.inc

* electrodes: 2 kOhm each around vdd/2, half-cell offset vid between them
vcommon ecm 0 {vdd/2}
eelectrode_p elp ecm vid 0 0.5
eelectrode_n eln ecm vid 0 -0.5
relectrode_p elp inp 2k
relectrode_n eln inn 2k

* device under test
xhalec vdd vss inp inn outp outn en clk_chop clk_ref ready halec
* en's wire load sits here and not in spice/halec.spice, because LVS refuses an ideal element in the drawn macro's
* schematic. The macro's extraction gives en about 24 fF.
cwire_en en vss 20f
cload_p outp 0 5p
cload_n outn 0 5p
cload_ready ready 0 50f
