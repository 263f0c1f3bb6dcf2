* HALEC OTA first stage: PMOS-input folded cascode with demodulator and load chopper

.subckt halec_stage1 vdd vss sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas

* tail reference and tail of 7 uA, 0.5 uA units
xmtaild ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gm/ID 13.5: tail kept 50 mV clear at ss, 1.62 V, 85 C
xmtail1 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 14 units: 3.5 uA a side, so gm1 keeps the noise under 51 nV/rtHz at the hot, high-sheet corners
xmtail2 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail3 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail4 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail5 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail6 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail7 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail8 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail9 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail10 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail11 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail12 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail13 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmtail14 tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* input pair, in its own n-well at the tail like its replica in halec_bias
xminp folda sump tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ L = 4: g_fold/gm1 under 0.01; gm/ID 15, 3.5 uA: noise
xminn foldb sumn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ L = 4: g_fold/gm1 under 0.01; gm/ID 15, 3.5 uA: noise

* sink reference of 0.5 uA and sinks of 1 uA units, 4 a side
* Each unit is two devices of L = 20 in series, because the models end at L = 20.
* The low gm/ID keeps the sinks' thermal noise below the pair's, and the 40 um
* of length keeps g_fold/gm1 under 0.01 at the higher current density. The
* reference is four such devices in series rather than a narrower pair, because
* a 1.4 um device's threshold differs from a 2.8 um one's and upset the 1:2 ratio.
xmsinkd1 ib_sink ib_sink sinkd1_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4 x 20 long: half a unit's W/L with its width
xmsinkd2 sinkd1_mid ib_sink sinkd2_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkd3 sinkd2_mid ib_sink sinkd3_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkd4 sinkd3_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka1t folda ib_sink sinka1_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ gm/ID 5.5: noise; 112 um2 a unit, 448 um2 a sink: flicker
xmsinka1b sinka1_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka2t folda ib_sink sinka2_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka2b sinka2_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka3t folda ib_sink sinka3_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka3b sinka3_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka4t folda ib_sink sinka4_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinka4b sinka4_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb1t foldb ib_sink sinkb1_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb1b sinkb1_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb2t foldb ib_sink sinkb2_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb2b sinkb2_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb3t foldb ib_sink sinkb3_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb3b sinkb3_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb4t foldb ib_sink sinkb4_mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsinkb4b sinkb4_mid ib_sink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18

* demodulator, phase 1 straight
xmdem1a folda dem1 ncasn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: charge injection
xmdem1b foldb dem1 ncasp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdem2a folda dem2 ncasp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdem2b foldb dem2 ncasn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes and their gate reference of 0.25 uA
xmncasbd1 ib_ncas ib_ncas ncasb_mid1 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ 4 x 16 long, gm/ID 4.2 at 0.25 uA: folding nodes above the sinks' Vdsat
xmncasbd2 ncasb_mid1 ib_ncas ncasb_mid2 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xmncasbd3 ncasb_mid2 ib_ncas ncasb_mid3 vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xmncasbd4 ncasb_mid3 ib_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xmncasp o1p ib_ncas ncasp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 22, 0.5 uA, 160 um2: offset, and flicker at 1 Hz through g_fold/gm1
xmncasn o1n ib_ncas ncasn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 22, 0.5 uA, 160 um2: offset, and flicker at 1 Hz through g_fold/gm1

* PMOS sources, one unit a side, mirrored from the CMFB
xmsrcp1 srcp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ gm/ID 10, 0.5 uA: noise, one unit so that the pair gets the current
xmsrcn1 srcn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ gm/ID 10, 0.5 uA: noise, one unit so that the pair gets the current

* load chopper, phase 1 straight
xmchop1p srcp dem1_b pcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: charge injection
xmchop1n srcn dem1_b pcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop2p srcp dem2_b pcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchop2n srcn dem2_b pcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascodes and their gate reference of 0.25 uA
xmpcasbd ib_pcas ib_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 8.5 at 0.25 uA: sources kept 0.25 V from vdd
xmpcasp o1p ib_pcas pcasp vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 0.5 uA, weak inversion: low Vsg
xmpcasn o1n ib_pcas pcasn vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 0.5 uA, weak inversion: low Vsg

.ends halec_stage1
