Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who worked concrete cases
through it and reported only faults they could show. A second review of the plan added two cases
(R1 and R2), and a second round, which read the first cut's netlists and waveforms, added findings 12
to 20. A third round, which read the drawn and extracted core, added findings 21 to 36 (last
table, which also holds finding 37 from a later run of the select logic). Each table keeps the
finding, what the design does about it and the run that covers it. Figures are from the schematic
unless the row says otherwise.
"Open" means the covering run exists but the figure is not met yet, or the run is not built yet; both
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With a loop gain of 3 to 5 the test step reads LG/(1+LG) of Ct/Cf, 17 to 25% low.
     - serious
     - Mn and Mp long (L=8), loop gain near 12 at typical. Damping from Cm, the overlap of Mn plus an
       nfet used as a capacitor from PD to VO. The explicit Cm was added when the column bench showed
       a dim receptor ringing under the clamped bias of a bright scene.
     - Loop-gain block run (``doc/blocks/loop_gain.rst``): 30.5, 33.4 and 29.2 at tt, ss_cold and
       ff_hot; ``testmode`` and ``column`` (overshoot_scene) at every corner; ``ac``.
   * - 2
     - Leakage-set slow elements spread 1000x over corners, so the ramp row fails at ss_cold.
     - serious
     - Mad and the bias filter have their gates held a fixed Vsg from their own terminal by a replica
       fed from the pA reference in slowbias. Ratios are set by length at equal width, because narrow
       pfets do not scale with W in this kit.
     - ``ramp`` at every corner; block run of each element's conductance (``make blocks``).
   * - 3
     - A step on the brightest receptor moves every other output by 35 to 75 mV.
     - serious
     - tau_f about ten times tau_a, set by Cb/Cf = 18.5 and the two elements' device ratios.
     - ``column`` prints ``crosstalk_pct`` for the seven others (0.9 to 2.3% over the corners and the
       mismatch samples).
   * - 4
     - After TE rises the filter holds the amplifiers at Ib0, so the test step is a few % of Ct/Cf.
     - moderate
     - A long pfet bypasses the filter while TE is high; the tester waits 100 ms.
     - ``testmode`` starts with TE low and raises it through 1 kohm.
   * - 5
     - The adapted VO range does not fit in 1.62 V without a clamp on the amplifier current.
     - serious
     - Ib is clamped. A replica clamp on VB was tried and failed (see the failure notes), so each
       receptor has three Mp units in series above Mp, gated by a clamp replica voltage VC. They sit in
       triode below the clamp and saturate at 1.0 to 1.4 nA (headroom block run), below the 5 nA
       planned, which leaves more headroom.
     - DC sweep of VO at ss_cold, ff_hot and ff 70 C 1.62 V (``make blocks``).
   * - 6
     - ngspice's default gmin swamps the slow elements and the pA nodes.
     - moderate
     - gmin=1e-16 in ``[spice]`` of both configurations. At 1e-15 the filter's conductance still moved
       with gmin. abstol is 1e-15 A, because at 1e-16 A the tester pin on TE stalled the extracted
       column's transient (failure notes); the schematic's figures agree at both values. chgtol is
       1e-18 C so that the logic cells' flops switch correctly. The noise bench alone uses gmin 1e-13
       (finding 17).
     - block run of the slow elements at gmin 1e-16 and 1e-18 (``make blocks``): tau_a within 0.1%.
   * - 7
     - Overshoot read against the drooping 5 ms level reads 35% for a true 16%.
     - moderate
     - Overshoot is read against the adaptation envelope fitted 5 to 12 ms after the step and
       extrapolated back.
     - ``tests/test_step_figures.py``: a zeta 0.5 step with and without a 50 ms droop reads 16.3%.
   * - 8
     - A 50 ms bias-filter floor gave a self-bias contribution of 12 to 20% at 5 ms.
     - moderate
     - Superseded by finding 2.
     - ``step`` prints the uniform and the single-receptor gains side by side at every corner.
   * - 9
     - The Ib0 budget contradicted itself.
     - minor
     - Ib0 is the replica current of the bias filter, about 0.3 pA, drawn from VS. The amplifier floor
       (finding 15) is a separate sink on VS.
     - Dark start-up from the supply ramp (``make blocks``). The ramp bench at 10 pA with the floor
       sinks off passes at tt, ss_cold and ff_hot (patched copy, ``doc/blocks.rst``). Ib0 itself
       stays in that run, because it is also the filter's gate drive here.
   * - 10
     - A shared TSTEP steps all eight outputs and pulls VB through the Mp overlaps.
     - serious
     - Each Ct bottom plate is switched between TSTEP and VSS by its EN line in ``mux8``.
     - ``testmode`` prints each receptor's error.
   * - 11
     - The 3 s ramp costs 25 minutes without TMAX.
     - minor
     - The ramp deck sets TMAX to 5 ms.
     - CI time of ``ramp`` is in the sign-off log.
   * - 12
     - Mfb in triode at ss_cold and 100 nA: VS 0.485 V against PD 0.451 V, and a uniform step read
       1.64 V/e-fold.
     - serious
     - Mb and Mp are one pfet_01v8_lvt unit (W=2, L=4). Mb is eight units, one in each receptor cell.
       VS - PD at 8 x 120 nA is 0.52 V at ss_cold and 1.62 V.
     - Headroom block run (``doc/blocks/headroom.rst``); ``step`` at ss_cold, 100 nA (0.33 to 0.50 V/e-fold).
   * - 13
     - Junction leakage at ff_hot: tau_a 12 ms, VB 26 mV above VS, bandwidth 239 Hz.
     - serious
     - The filter pair, its replica and the bypass sit in a well on VS, and VB carries one p+
       diffusion. VB stays within a few uV of VS at every corner. Mad's inner diffusions are
       uncontacted and the weak diode shares the VFB diffusion. Cf is eight MIM units of the one unit
       that Ca and Ct are drawn from.
     - Headroom and bias-filter block runs; slow-element block run (both directions); ``ac`` at
       ff_hot.
   * - 14
     - The test step read 17.7% low at tt, and LG was never printed.
     - serious
     - Mn at L=16 and a cascode on Mp raise LG to about 30. The VO-VFB capacitance on the schematic is
       about 1.5 fF against Cf of about 100 fF, mostly the weak diode's gate, now L=1. On the extracted
       core it is 7.2 fF, of which 4.5 fF is the MIM unit's own fringe, which every unit has in
       proportion, and 2.7 fF (2.7% of Cf) wiring. The testmode bench reads each step on AOUT and on
       the selected receptor's output.
     - ``testmode`` at every corner (extracted core: 5.7 to 15.6%); loop-gain block run.
   * - 15
     - A uniform 1 pA scene read 0.16 V/e-fold at 5 ms.
     - serious
     - A floor of about 240 pA through Mb from four sinks on the pA reference, so each amplifier runs
       at about 0.27 nA in the dark (start-up block run).
     - ``step`` at ibg = 1 pA (row ``transient_gain_dim``).
   * - 16
     - slowbias did not restart from a dead state at ss_cold and drew 350 pA.
     - moderate
     - A dead-state detector compares the PTAT branch with the zero-bias current of a copy of the
       output diode's nfet, a fixed geometric ratio, and injects into VNS while the core is dead.
       It draws 344 pA at tt, inside its 0.35 nA budget.
     - Reference restart block run (``doc/blocks/slowbias_restart.rst``): 39 ms, 0.30 s and 14 ms at
       tt, ss_cold and ff_hot.
   * - 17
     - The noise bench alone ran at gmin 1e-13, with little margin at ss_cold.
     - moderate
     - The column's ``.noise`` still needs 1e-13 because of the logic cells. The core alone reads 1.38
       to 1.43 times the shot noise at gmin 1e-16 and 1.41 to 1.43 at 1e-13, within 4% at each corner.
     - Noise block run of the core without the logic cells at gmin 1e-13 and 1e-16
       (``doc/blocks/noise_gmin.rst``).
   * - 18
     - A larger Cf and a larger Mp load VO, which drops the 10 pA corner to 180 to 300 Hz.
     - serious
     - Amplifier current at 10 pA raised to 0.32 nA at tt by the floor and k = 1.25 (headroom block run).
     - ``ac`` at every corner.
   * - 19
     - Buying VS - PD through Mb's W/L needs ten times Mb and every Mp.
     - serious
     - One lvt unit for Mb and Mp instead. Open: at ff_hot each lvt Mp unit carries about 0.1 nA at
       zero Vsg, so every amplifier runs near 1 nA at 10 pA and the column draws up to 9.6 nA at the
       fast hot crossing (the supply row is judged at tt, 3.6 nA).
     - Headroom block run (prints Mp's gm/gds and the amplifier current); ``ramp`` at every corner.
   * - 20
     - tau_a was measured only with VO stepping up; a falling step forward-biases VFB's junction.
     - serious
     - The slow-element block run steps VO both ways. Open on falling steps: Mad's gates follow VO, so
       its current grows exponentially on a falling step, and tau_a is 26, 22 and 12 ms falling at
       tt, ss_cold and ff_hot (105, 84 and 39 ms rising). Three attempts are in the failure notes.
     - Slow-element block run; ``step`` and ``testmode`` at ff_hot.
   * - R1
     - After the ramp the filter pair opens only through its weak pair, so VB is 50 to 240 mV short at
       3 s at ss_cold.
     - serious
     - The filter's gate replica is referenced to VS only, so the pair opens exponentially while VB is
       above VS.
     - ``ramp`` at ss_cold.
   * - R2
     - No bench runs a uniform 1 pA scene, where both loop poles scale with the light and the gain at
       5 ms can fall below 0.25.
     - moderate
     - Confirmed at 0.16 V/e-fold in the first cut and kept as the project's own row
       ``transient_gain_dim``. The amplifier floor of finding 15 fixed it.
     - ``step`` at ibg = 1 pA.

Third round: the drawn core
---------------------------

A third round read the signed-off design as drawn and extracted, ran it in scenes outside the
locked rows (a bright spot, 100 Hz flicker, supply ripple, a falling-first step), and read the
model, the logic bench and the datasheet on cases they were not built on. Figures here are from
``signoff run signoff/sulith.toml`` on the extracted core unless the row says otherwise. Findings
26 to 28, 32, 33, 35 and 36 belong to the scenes and the drawn column that come next; their benches
and rows are not built yet, so those rows name the run that will cover them and say that it has not
been run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - No light shield: 18.4 um2 of each VO well, the p+ on VFB and Mad's inner nodes lay bare, and a
       bare VO well collecting at the photodiode's density killed the receptor above about 28 nA.
     - serious
     - A continuous met5 shield over the core, on VDD over the bias cell (VB, VS, the filter and Cb)
       and on VSS over the dummy rows and the receptor cells, with its one gap over bare substrate.
       Over the receptor cells the Ca plate on met3 already lies between met5 and the VB rail and the
       Mp gates, and a VDD band there only coupled 29.2 fF from VFB to VDD, so it is on VSS.
     - Row ``bare_junction``: 0 of 7681 um2 bare (``shield`` bench, layout). DRC and LVS of the
       shielded core (``signoff run signoff/core.toml``).
   * - 22
     - The clamp's threshold sink Mi was one W=16 device in the schematic and eight W=2 fingers in
       the layout; the column drew 20.6 nA at ff_hot extracted against 9.6 nA on the schematic.
     - serious
     - Every drawn finger is an instance in the schematic, with its junctions split as drawn. Mi is
       now drawn as the one W=16 finger that the schematic names, because fingers of W=2 to 5 carry
       3 to 3.6 times more at ff_hot than at tt.
     - Row ``supply_corners``: 3.12, 2.59 and 9.54 nA at tt, ss_cold and ff_hot (idle bench); the
       schematic and the extracted core agree.
   * - 23
     - Ct was a 2.5 um square and Cf a 7 um unit, so Ct/Cf moved by 4.5% over dw while the row and
       the production window used different references.
     - moderate
     - Ct, Cf and Ca are one 2.5 um unit (one, eight and 80 units), so Ct/Cf is 1/8 at every dw, and
       the testmode bench and the datasheet's window both use 1/8.
     - ``testmode`` at three corners against 1/8: 6.3 to 7.9%.
   * - 24
     - Each Mb unit was a lone gate while the Mp units sat five to a strip without end dummies.
     - moderate
     - Three strips of seven L=4 gates in each receptor cell: two hold five Mp units between end
       dummies, and the Mb unit sits in the middle of the third among dummies.
     - Each unit's neighbours are listed in ``doc/layout.rst``; LVS of the core.
   * - 25
     - Both the step bench and the model bench fell only after a rise. A falling step from the
       adapted level read 0.310 V/e-fold at tt and 10 pA, and the model missed it by 7.3%.
     - moderate
     - The step bench starts four runs from their own operating points (all eight down, all eight
       up, receptor 0 down, receptor 0 up) and the model bench takes the same stimulus. The falling
       step then showed 43.4% overshoot at ff_hot and 100 nA, from the adaptive element opening
       exponentially below VFB. A gate hold capacitor on GAD fixed it (design-failure notes).
     - ``step`` at three corners: gain 0.293 to 0.526 V/e-fold, overshoot at most 9.8%;
       ``model``: 6.5 to 9.2%.
   * - 26
     - A bright spot (x100 on one receptor from 10 pA) moved the other seven by up to 183 mV at 0.5 s,
       settling to 61.6 mV at 4 s.
     - serious (for the array)
     - Planned: small-signal tau_a within its budget, tau_f at least 20 times it, and the filter's
       large-signal opening kept for start-up only.
     - Bench ``bright``, the project's row ``crosstalk_bright``: not yet run.
   * - 27
     - Under 30% 100 Hz flicker every adapted level rose by about 21 mV at tt and ff_hot.
     - moderate
     - Planned: an adaptive element with equal conductance for VO above and below VFB. The gate hold
       capacitor removes part of the asymmetry on large falls.
     - Bench ``flicker``, the project's row ``flicker_shift``: not yet run.
   * - 28
     - 10 mV on VDD at 100 Hz gave 3.5 mV at VO (9 dB) at tt.
     - moderate
     - See 35.
     - Bench ``ripple``, the project's row ``supply_rejection``: not yet run.
   * - 29
     - The logic bench passed a binary counter with the same decode, and its script exited 0 with
       failures counted.
     - moderate
     - The bench checks one flop change per SEL edge and no third EN during an edge, on the RTL and
       the netlist, and run.sh exits 1 on a non-zero count.
     - Planted fault ``fault_binary_counter``, caught (4022 failures, ``signoff run``'s faults check).
   * - 30
     - Pending items quoted schematic figures and named one corner where more missed.
     - minor
     - Every pending item gives the extracted figure and every corner that misses.
     - ``signoff/pending``.
   * - 31
     - The production procedure lacked the TE and SEL levels, SEL's least low time, IREF's compliance
       and TSTEP's tolerance.
     - minor
     - The datasheet gives them, from testmode runs at the tester's levels.
     - ``make tester`` (``doc/blocks/tester.rst``).
   * - 32
     - The first bright-spot budget sat near its own settled part (about 64 mV at tt).
     - serious
     - Planned: the row limits the peak above the level settled at 4 s, and the settled shift is
       printed.
     - Bench ``bright``: not yet run.
   * - 33
     - Junctions across the slow elements conduct one way: the filter's p+ on VB in its well on VS,
       and the p+ on VFB in Mad's well on VO.
     - serious
     - Planned: the VB-end and VFB-end devices in wells on their own nets, with those wells' leakage
       counted. Not changed yet.
     - Benches ``bright`` and ``flicker`` at ff_hot: not yet run.
   * - 34
     - The supply at every corner includes the logic's kit cells, which leak far more at ff_hot.
     - serious (for supply_corners)
     - The idle bench prints the split into core, slowbias, test port and logic. The logic draws
       0.56 nA at ff_hot, 12 times its tt figure in SPICE, so it stays on VDD.
     - Idle bench at three corners (row ``supply_split`` checks that the split adds up).
   * - 35
     - The rejection budget did not follow from its reason; VB must follow VDD within 0.25 mV.
     - moderate
     - The shield over the bias cell is on VDD. VB's coupling to other nets is still 14% of Cb,
       mostly the rails beside it and the Ca plates above it (``signoff/pending``).
     - Bench ``ripple``: not yet run.
   * - 36
     - The stock sky130hd platform puts supply stripes and pins on met5, where the shield must run.
     - moderate
     - Planned: the logic routed up to met4 with its stripes and pins on met4.
     - The column macro's DRC and LVS: not yet run.
   * - 37
     - 1 us SEL edges advance the select counter past receptors at ff_hot, so some go untested.
     - serious
     - None in the logic; the datasheet limits SEL edges to the testmode bench's.
     - Schematic run of test_ctrl alone at ff_hot.
