.subckt slowbias_stack8 TOP BOTTOM GATE BULK
xm0 N1 GATE TOP BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 N2 GATE N1 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 N3 GATE N2 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 N4 GATE N3 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 N5 GATE N4 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 N6 GATE N5 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 N7 GATE N6 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 BOTTOM GATE N7 BULK sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slowbias_stack8

.subckt slowbias VDD VSS VNS

* SELF-CASCODE PAIR
* Two stacks of 48 x L=16 (S = 5.5e-4 each), so the pair leaves weak inversion near 200 pA
* and sets the current there. A shorter stack stays in weak inversion at these currents,
* where the loop has no defined operating point and the current follows leakage.
xbottom0 VDD bottom1 scm_gate VDD slowbias_stack8
xbottom1 bottom1 bottom2 scm_gate VDD slowbias_stack8
xbottom2 bottom2 bottom3 scm_gate VDD slowbias_stack8
xbottom3 bottom3 bottom4 scm_gate VDD slowbias_stack8
xbottom4 bottom4 bottom5 scm_gate VDD slowbias_stack8
xbottom5 bottom5 scm_mid scm_gate VDD slowbias_stack8
xtop0 scm_mid top1 scm_gate VDD slowbias_stack8
xtop1 top1 top2 scm_gate VDD slowbias_stack8
xtop2 top2 top3 scm_gate VDD slowbias_stack8
xtop3 top3 top4 scm_gate VDD slowbias_stack8
xtop4 top4 top5 scm_gate VDD slowbias_stack8
xtop5 top5 scm_gate scm_gate VDD slowbias_stack8

* PTAT PAIR
xmptat ptat_gate ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 20 at 140 pA/um
xmshift0 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1:6, gm/ID 26 at 23 pA/um, L=8 for gm/gds 1000
xmshift1 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmshift2 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmshift3 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmshift4 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmshift5 VNS ptat_gate scm_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT DIODE AND MIRROR
* gm/ID 26 at 2.4 pA/um, weak inversion at every corner, L=8 for gm/gds 220
xmdiode VNS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ sets 1.3 pA in a w=0.42 l=8 sink at tt
xmcopy_ptat ptat_gate VNS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmcopy_scm scm_gate VNS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* START-UP
* A dead core carries only the zero-bias current of its mirror nfets. xmdead is such an nfet at 0.42
* of the output diode's width, against 1/6 of the PTAT branch, so running falls below 2.5 times that
* current at every corner (a running core carries 6 to 970 times it). The injector then lifts VNS
* past its operating point. Once the core runs, only xmdead's zero-bias current flows (0.6 pA at tt).
xmsense0 sense1 ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsense1 sense2 ptat_gate sense1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsense2 running ptat_gate sense2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdead running VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmstart_p start running VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstart_n start running VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminject VDD start VNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_vns VNS VSS 5f $ estimated wire load
.ends slowbias
