* HALEC OTA common-mode feedback: resistive average and one PMOS pair

.subckt halec_cmfb vdd vss outp outn vcm_out vcmfb ib_cmfb

* output average, 4 segments of 0.54 MOhm a side
xravp1 outp avp1 vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 2.15 MOhm a side at tt: light output load
xravp2 avp1 avp2 vss sky130_fd_pr__res_high_po w=0.35 l=540
xravp3 avp2 avp3 vss sky130_fd_pr__res_high_po w=0.35 l=540
xravp4 avp3 avg vss sky130_fd_pr__res_high_po w=0.35 l=540
xravn1 outn avn1 vss sky130_fd_pr__res_high_po w=0.35 l=540
xravn2 avn1 avn2 vss sky130_fd_pr__res_high_po w=0.35 l=540
xravn3 avn2 avn3 vss sky130_fd_pr__res_high_po w=0.35 l=540
xravn4 avn3 avg vss sky130_fd_pr__res_high_po w=0.35 l=540

* tail bias from ib_cmfb
xmrefd ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12, 0.5 uA
xmref ptail ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtaild ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12, 0.5 uA: headroom at slow
xmtail1 ctail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail2 ctail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* comparison pair
* The pair's body is tied to its source. With the body at vdd the threshold would
* rise enough to leave the tail almost no margin at slow.
xmavg dsense avg ctail ctail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20, 0.5 uA: loop gain
xmcomp dref vcm_out ctail ctail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20, 0.5 uA: loop gain
xmloads dsense dsense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 18, 0.5 uA: low Vgs, so the pair keeps its margin at fs, 1.62 V, 85 C
xmloadr dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmloads

* output to the stage-1 PMOS sources
* The reference side drives vcmfb: a rising output common mode raises its current,
* which lowers vcmfb and raises the stage-1 source current.
xmmirror vcmfb dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfbd vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ unit of the stage-1 sources

.ends halec_cmfb
