* HALEC summing-node pseudo-resistors and reset switches to vcm_in
.subckt halec_pseudores vdd vss sump sumn vcm_in rst_sum

* Every junction on a summing node faces vcm_in, never the substrate, so
* junction leakage pulls the node toward vcm_in instead of away from it.

* pseudo-resistors, back-to-back, gates on the middle node, wells at vcm_in
xpp1 sump midp midp vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt 1/2: 8 pA at 50 mV at ss, 85 C, 28 times the first cut's switch leak
xpp2 vcm_in midp midp vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn1 sumn midn midn vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 vcm_in midn midn vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The n-well of the pseudo-resistors sits at vcm_in, so its junction to the
* substrate loads vcm_in and not a summing node. The kit's diodes carry a series
* resistance near 1 nOhm, which made the stability bench's AC matrix singular, so
* that junction is placed in benches/sumbal.sp, which judges the leakage.

* reset switches in an isolated p-well at vcm_in
* Vgs = vdd - vcm_in, at least 0.7 V over the corners: well under 1 MOhm against 8.6 pF.
xrp sump rst_sum vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: charge injection
xrn sumn rst_sum vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: charge injection

* The isolated p-well's junctions (to its deep n-well, and the deep n-well to the
* substrate) lie between vcm_in, vdd and vss, off the summing nodes.
.ends halec_pseudores
