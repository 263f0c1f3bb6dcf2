* HALEC summing-node pseudo-resistors and reset switches to vcm_in
.subckt halec_pseudores vdd vss sump sumn vcm_in rst_sum

* Every junction on a summing node faces vcm_in, never the substrate, so
* junction leakage pulls the node toward vcm_in instead of away from it.

* pseudo-resistors, back-to-back, gates on the middle node, wells at vcm_in
xpp1 sump midp midp vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt 1/2: 3.9 pA at 50 mV, ss and 85 C, channel above the junctions
xpp2 vcm_in midp midp vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn1 sumn midn midn vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 vcm_in midn midn vcm_in sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well of the four pseudo-resistors to the substrate
* The kit has no n-well diode in its continuous models, so the p-substrate to
* deep n-well diode stands in, with the well's area and perimeter.
xwell vss vcm_in sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26

* reset switches in an isolated p-well at vcm_in
* Vgs near vdd - vcm_in, above 0.9 V at slow: tens of kOhm against 8.6 pF.
xrp sump rst_sum vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: charge injection
xrn sumn rst_sum vcm_in vcm_in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: charge injection

* deep n-well (at vdd) to the substrate
* The p-well to deep n-well junction is left out. It lies between vcm_in and
* vdd, off the summing nodes, and the kit's pw2dn diode stopped every
* operating point of the sumbal bench from converging.
xisodnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=64 perim=32
.ends halec_pseudores
