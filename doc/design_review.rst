Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who worked concrete cases
through it and reported only faults they could show. A second review of the plan added two cases
(R1 and R2), and a second round, which read the first cut's netlists and waveforms, added findings 12
to 20. The table keeps each finding, what the design does about it and the run that covers it.
Figures are from the schematic unless the row says otherwise.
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
