.subckt bias VDD VSS VS VB VC TE VNS

* SHARED DIODE
* eight units of the receptor's Mp, one drawn in each receptor cell, so each Mp mirrors the column's
* mean. Low Vt keeps VS 150 mV above PD at 8 x 120 nA in ss_cold.
xmb1 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb2 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb3 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb4 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb5 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb6 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb7 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmb8 VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29

* AMPLIFIER FLOOR
* Four sinks on the pA reference, each drawn as two fingers of W=4, draw about 200 pA through Mb at
* tt, so each amplifier runs at about 290 pA with 10 pA on every receptor, for the loop's speed with
* the larger Cf.
xmfloor1 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmfloor2 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor3 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor4 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor5 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor6 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor7 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfloor8 VS VNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58

* BIAS FILTER
* series pair at L=18 against the replica's L=3 at equal width. Narrow pfets do not follow 1/L here
* (L=2 to 4 carry the same current at ss_cold), so the pair was lengthened as well and the ratio
* read in the column: tau_f is 1.4 to 1.7 s at tt and ss_cold and 0.74 s at ff_hot.
* The pair, its replica and the bypass switch share one well on VS. A p+ diffusion on VB is then a
* junction to VS and never a current into VB from a well on VDD. Lengthening the pair slowed the
* filter by the same factor at ff_hot as at tt, so that junction is small beside the pair.
* Two strips, VS | xmtb | VB | xmf1 | MIDF and VS | xmf2 | MIDF, because two L=18 gates do not fit the
* cell in one. VB is drawn once; MIDF is contacted at both strip ends and joined in li.
xmf1 VB GF MIDF VS sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.061 as=0.122 pd=0.71 ps=1.42
xmf2 VS GF MIDF VS sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.061 as=0.122 pd=0.71 ps=1.42
* gate replica referenced to VS, so the pair opens exponentially while VB is above VS, as it is
* after power-up
xmfr GF GF VS VS sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.061 pd=1.42 ps=0.71
* Ib0 sink, three unit devices in series for a third of the unit current
xmfs1 GF VNS NF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.063 pd=1.42 ps=0.72
xmfs2 NF1 VNS NF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.063 as=0.063 pd=0.72 ps=0.72
xmfs3 NF2 VNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.063 as=0.122 pd=0.72 ps=1.42

* TEST BYPASS
* long pfet shorts the filter while TE is high, so the amplifiers follow the test legs at once.
* Its VB drain is the one of xmf1.
xmtb VB TEB VS VS sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.061 as=0.122 pd=0.71 ps=1.42
xmti TEB TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp TEB TE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD CAPACITOR
* 1.38 pF to VDD, so supply noise is not amplified at VB. With the junction on VB the filter
* conducts about twice as much at ff_hot as at tt, and this size keeps tau_f near 0.7 s there.
xcb VDD VB sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* CLAMP REPLICA
* Eight Ml units in series carry the threshold sink's current, so the three units gated by VC in each
* receptor stop its Ib at about 17 times that current.
xmc1 VC VC C1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.3 pd=4.58 ps=2.3
xmc2 C1 VC C2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.3 as=0.3 pd=2.3 ps=2.3
xmc3 C2 VC C3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.3 as=0.58 pd=2.3 ps=4.58
xmc4 C3 VC C4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.3 pd=4.58 ps=2.3
xmc5 C4 VC C5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.3 as=0.3 pd=2.3 ps=2.3
xmc6 C5 VC C6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.3 as=0.58 pd=2.3 ps=4.58
xmc7 C6 VC C7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.3 pd=4.58 ps=2.3
xmc8 C7 VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.3 as=0.58 pd=2.3 ps=4.58
* THRESHOLD SINK
* One W=16 finger at L=0.15, drawn along the nfet row. About 76 pA at tt, so the three Ml units in
* each receptor stop its Ib at 1.3 nA at tt, 1.0 nA at ss_cold and 1.35 nA at ff_hot. In this bin
* the sink carries less at ff_hot than at tt, which holds the amplifiers near 1 nA there against
* the leakage of every Mp. Fingers of W=2 to 5 at L=0.15 carry three to four times more at ff_hot.
xmi1 VC VNS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DIFFUSIONS ON THE SHARED NETS
* Perimeters as drawn here, to be read back from the extracted netlist. A p+ diffusion in the well
* on VS conducts about 1.1 pS/um to VS at ff_hot and carries no current while VB sits on VS.
*   VB  xmf1/xmtb drain, p+ in the well on VS                1.42 um
*   VS  xmb1..8 drains, p+ in wells on VDD                   8 x 4.58 um
*   VS  xmfloor1..8 drains, n+ in the substrate              8 x 4.29 um
*   VS  xmf2 drain, xmtb and xmfr sources, p+ tied to their own well on VS
*   VC  xmc1 drain, p+ in a well on VDD                      4.58 um
*   VC  xmi1 drain, n+ in the substrate                      32.58 um
* The receptors add their Mfb drains on VS (n+, 8 x 2.26 um) and only gates on VB and VC.

.ends bias
