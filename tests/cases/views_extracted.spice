* halec, extracted by Magic
.subckt halec vdd vss inp en
X0 inp phi vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.15
X1 mid phi_b inp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=3 as=0.3 ps=2 w=1 l=0.15
X2 en_b en vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X3 en_b en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=2 l=0.5
X4 inp top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 en vss vss sky130_fd_pr__res_high_po_0p35 l=25
C0 inp vss 1.2e-15
.ends halec
