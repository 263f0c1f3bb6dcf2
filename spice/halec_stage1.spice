* HALEC OTA first stage: PMOS-input folded cascode with demodulator and load chopper

.subckt halec_stage1 vdd vss sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas

* tail reference and tail of 5 uA, 0.5 uA units
xmtaild ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12: headroom at slow
xmtail1 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail2 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail3 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail4 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail5 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail6 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail7 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail8 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail9 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail10 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, in its own n-well at the tail like its replica in halec_bias
xminp folda sump tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ L = 4: g_fold/gm1 under 0.01; gm/ID 16, 2.5 uA: noise
xminn foldb sumn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ L = 4: g_fold/gm1 under 0.01; gm/ID 16, 2.5 uA: noise

* sink reference and sinks, 0.5 uA units
* Each unit is two devices of L = 14 in series, because the models end at L = 20
* and a sink needs 300 um2 of gate at a gm/ID of 8.
xmsinkdt ib_sink ib_sink sinkd_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8: noise; 336 um2 a sink: flicker
xmsinkdb sinkd_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka1t folda ib_sink sinka1_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka1b sinka1_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka2t folda ib_sink sinka2_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka2b sinka2_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka3t folda ib_sink sinka3_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka3b sinka3_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka4t folda ib_sink sinka4_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka4b sinka4_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka5t folda ib_sink sinka5_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka5b sinka5_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka6t folda ib_sink sinka6_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinka6b sinka6_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb1t foldb ib_sink sinkb1_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb1b sinkb1_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb2t foldb ib_sink sinkb2_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb2b sinkb2_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb3t foldb ib_sink sinkb3_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb3b sinkb3_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb4t foldb ib_sink sinkb4_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb4b sinkb4_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb5t foldb ib_sink sinkb5_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb5b sinkb5_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb6t foldb ib_sink sinkb6_mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkb6b sinkb6_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* demodulator, phase 1 straight
xmdem1a folda dem1 ncasn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: charge injection
xmdem1b foldb dem1 ncasp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdem2a folda dem2 ncasp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdem2b foldb dem2 ncasn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes and their gate reference
xmncasbdt ib_ncas ib_ncas ncasb_mid vss sky130_fd_pr__nfet_01v8 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 x 16 long, gm/ID 4.6: folding nodes near 0.3 V
xmncasbdb ncasb_mid ib_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmncasp o1p ib_ncas ncasp vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 22, 0.5 uA, 128 um2: offset and flicker
xmncasn o1n ib_ncas ncasn vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 22, 0.5 uA, 128 um2: offset and flicker

* PMOS sources, one unit a side, mirrored from the CMFB
xmsrcp1 srcp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ gm/ID 10, 0.5 uA: noise, one unit so that the pair gets the current
xmsrcn1 srcn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ gm/ID 10, 0.5 uA: noise, one unit so that the pair gets the current

* load chopper, phase 1 straight
xmchop1p srcp dem1_b pcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: charge injection
xmchop1n srcn dem1_b pcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop2p srcp dem2_b pcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop2n srcn dem2_b pcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascodes and their gate reference
xmpcasbd ib_pcas ib_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 8.5: sources kept 0.25 V from vdd
xmpcasp o1p ib_pcas pcasp vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 0.5 uA, weak inversion: low Vsg
xmpcasn o1n ib_pcas pcasn vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 0.5 uA, weak inversion: low Vsg

.ends halec_stage1
