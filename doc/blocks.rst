Block runs
==========

These runs are too long or too special for CI. ``make blocks`` repeats them; each writes its table
into ``doc/blocks/`` with ``tools/blockrun.py``, from a deck template in ``benches/blocks/``. All
figures are from the schematic with the kit's models in ngspice. Two more block decks,
``benches/blocks/mux8_check.sp`` and ``benches/blocks/slowbias_check.sp``, run by hand at tt.

Slow elements
-------------
VO is held by a source and stepped by 70 mV, up on one receptor and down on another, and VFB then
relaxes through Mad onto Cf, Ca and Ct in parallel. The falling step puts VFB above VO, which
forward-biases the VFB diffusion in the well on VO. For each direction the run takes the chord
conductance over the first e-fold of the relaxation (``g_rise_ps``, ``g_fall_ps``), and tau_a is Cf
over that conductance, the adaptation time constant inside the loop. For the bias filter VS is held
by a source and stepped by 10 mV, and tau_f is taken on Cb alone; in the column the Mp gates add to it.

.. include:: blocks/slow_elements.rst

We read from this run:

- Mad agrees within 0.1% and the filter within 3% between gmin 1e-16 and 1e-18, so the
  simulations' gmin of 1e-16 does not set them.
- Rising, tau_a is 138 ms at tt, 108 ms at ss_cold and 45 ms at ff_hot. Falling, it is 33,
  28 and 15 ms, so the falling direction misses the 25 ms budget at ff_hot and the rising one the
  120 ms ceiling at tt. Before the gate hold capacitor on GAD the same run read 127, 99 and 42 ms
  rising and 30, 25 and 13 ms falling: the capacitor slows the first milliseconds of a fall, which
  the chord over the first e-fold only partly sees, and the step bench's falling-first step shows
  the larger effect (design-failure notes). Mad is six L=12 devices on three strips, as drawn, and its two contacted inner nodes cost
  about 1 ms at ff_hot against the four-device stack of the schematic before the layout. The well and the gates of Mad both follow VO, so its current is I0 (1 - exp(-(VO - VFB)/UT)),
  which saturates on a rising step and grows exponentially on a falling one.
- At ff_hot the forward-biased VFB diffusion adds to the falling conductance (about 2.8 pS while the
  schematic lumped the shared VFB diffusion on xmad6). A copy of the element without its sidewall
  still gave 21 ms falling at ff_hot (scratch copy of this run).
- tau_f is 1.04, 0.87 and 0.41 s on Cb alone at tt, ss_cold and ff_hot. In the core the Mp gates
  add to it (next run).
- VB starts within 0.1 uV of VS (``f0``) at every corner, since the filter sits in its own well on VS.

Start-up on the light alone
---------------------------
In a copy of the project with the four floor sinks of the bias gated by VSS instead of VNS, the ramp
bench (VDD from 0 V in 1 ms, 10 pA on every receptor, 3 s) ran on the schematic with
``signoff sim signoff/sulith.toml ramp --corner CORNER --schematic``. Every output ended within
2.6 mV at tt, 2.3 mV at ss_cold and 0.001 mV at ff_hot of its adapted level, against 50 mV, so the
light starts the column without the amplifier floor. Ib0 stays in this run, about 0.3 pA against the
column's 80 pA, because it is also the gate drive of the bias filter.

Headroom
--------
The core sees uniform light from 10 pA to 120 nA, and each level settles for 0.5 s. VO is also the
Vds of Mn, ``vsd_mp`` is the Vsd of Mp and ``vsd_mpc`` that of its cascode, ``ib`` the amplifier
current in nA, ``vs_pd`` the Vds of Mfb, ``gm_gds_mp`` the intrinsic gain of one Mp unit, ``vb_vs``
the offset of the bias filter in mV and ``vsg_mb`` the Vsg of Mb in mV.

.. include:: blocks/headroom.rst

We read from this run:

- VS - PD at 120 nA is 0.48 V at ss_cold (1.62 V), and more at the other corners, so Mfb stays
  saturated with a wide margin over the 150 mV that it needs.
- The least Vds of Mn is 0.56 V (10 pA at ff_70C_1v62). At 10 pA Mp keeps 86 to 153 mV of Vsd below
  the cascode. From 1 nA up the limiter sets the current and Mp drops under 55 mV in triode, while
  the cascode keeps at least 0.31 V (120 nA at ss_cold).
- Mp's gm/gds is 10 to 49 at 10 pA and under 4 at the clamp, so the cascode carries the gain.
- VB sits within 3.6 uV of VS at every level and corner.
- The clamp holds the amplifier current at 0.84 to 1.35 nA from 1 nA up.
- At 10 pA the amplifier current is 0.29 nA at tt and 0.24 nA at ss_cold, but 1.00 nA at ff_hot and
  0.72 nA at ff_70C_1v62. There the eight units of Mb carry the column's 0.35 to 0.40 nA at a Vsg
  of only 6 to 7 mV, below UT, so Mb is far from saturation while Mp is saturated.

Mb is not what sets the current at ff. One lvt unit carries 0.22 nA at ff and 70 C with its gate on
its source and 0.1 V across it, four times its share of the column's current at 10 pA. In the core
Mp sits at a Vsg of -25 mV, because the limiter drops 32 mV, and still carries 0.10 nA a unit
(scratch operating point of the core at ff_hot and 10 pA). With its gate at VDD the same unit carries
86 pA. VB cannot rise above VDD, so a level shift that kept Mb's drain below its gate would take at
most 14% off the amplifier current, and more floor current would only add to it. Below about 1 nA a
receptor's amplifier at ff_hot runs on Mp's own leakage, up to the clamp, which holds it near 1 nA.
Without the clamp it would be 2.3 nA (operating point of the idle bench with the threshold sink
drawn as eight narrow fingers). It costs supply current at ff_hot (8.7 nA for the core in the dark)
and speeds the loop there. The column stays under 10 nA at ff_hot (9.5 nA, idle bench, extracted
core), which the supply_corners row checks. Only an Mp unit of higher threshold would remove it.

Dark start-up
-------------
The core starts from every node at 0 V with a 1 ms supply ramp and 1 fA on each photodiode, and runs
for 10 s.

.. include:: blocks/startup.rst

We read from this run:

- The pA reference starts at every corner (``vns_10s`` is its running value), and VB settles onto VS.
- In the dark the amplifier floor sets each amplifier's current, so the outputs settle at 0.40 to
  0.52 V within 3 s and drift by at most 0.06 mV/s after 10 s.
- The whole core draws 2.4 nA at tt and 2.0 nA at ss_cold in the dark, and 8.7 nA at ff_hot, where
  Mp's own leakage gives each amplifier about 1 nA (see the headroom run).

Bias filter in the core
-----------------------
VB is lifted by about 12 mV through a 34 fF capacitor in the core at 10 pA, with every Mp gate on VB,
and relaxes onto VS through the filter. ``tau_f_s`` is read between 0.8 and 1.6 s after the kick, and
``offset_mv`` is VB - VS before it.

.. include:: blocks/filter.rst

We read from this run:

- tau_f is 1.67 s at tt, 1.41 s at ss_cold and 0.75 s at ff_hot. Against tau_a from the slow-element
  run (127, 99 and 42 ms rising, 30, 25 and 13 ms falling) that is 13.1, 14.2 and 17.9 times the
  rising and 56, 55 and 57 times the falling time constant.
- With the pair at L=12.8 and the replica at L=4 tau_f was 0.89, 0.90 and 0.40 s, only 8.5 times
  tau_a at tt. Neither length scales as 1/L at W=0.42 um: the pair at L=16 and 18 gave 1.20 and
  1.32 times the old tau_f at tt, and a replica at L=2 gave almost nothing at ss_cold (scratch copies of
  this run). The pair at L=18 with the replica at L=3 slowed the filter by 1.53, 1.30 and 1.52 times.
- The filter holds VB within 4.8 uV of VS at every corner before the kick.
- After a supply ramp the outputs at 3 s are 2.1 mV from their adapted level at tt, 1.9 mV at
  ss_cold and under 0.01 mV at ff_hot (ramp bench, schematic), well inside the 25 mV budget.
- A 20% step on the brightest receptor of the column bench's scene moves the others by at most
  0.68% of its own step at tt (``crosstalk_pct``, schematic).

Reference start-up
------------------
Two copies of the pA reference run side by side for 3 s. One starts from every node at 0 V with a
1 ms supply ramp (``t_ramp_ms``), and gives the unit sink current and the supply current at 3 s. The
other starts with the supply up, VNS at VSS, every node of the self-cascode and PTAT pairs at VDD and
the start-up's nodes at their running levels (``t_restart_ms``). Both times run until VNS last lies
outside 5% of its final value; 3000 ms would mean no start. ``run_over_zero_bias`` is the running
current of the output diode over its zero-bias current, and ``start_drop_mv`` is how far the
detector's node (``start_end``) sits below VDD in the running reference.

.. include:: blocks/slowbias_restart.rst

We read from this run:

- The reference restarts from a dead state in 39 ms at tt, 0.30 s at ss_cold and 14 ms at ff_hot.
  Most of that is the detector's trip, whose node is discharged by the zero-bias current of xmdead
  (about 50 fA at ss_cold). The injection then lasts about 70 us and lifts VNS to 0.55 V at ss_cold,
  and the core settles from above. The start-up it replaces had not restarted after 3 s at ss_cold.
- The unit sink carries 1.11 to 1.63 pA over the corners, and the reference draws 344 pA at tt.
- A running core carries 6 (ff_hot) to 970 (ss_cold) times its zero-bias current, and the detector
  trips below 2.5 times it. The margin against a false trip is least at ff_hot, where the detector's
  node still sits within 25 mV of VDD.

Loop gain
---------
The core sits at 100 pA on every receptor, the test legs' current, and receptor 0's Ct is stepped by
0.4 V at its bottom plate. The loop holds VFB, so LG = -beta dVO/dVFB, with beta the MIM capacitance
ratio Cf over everything on VFB. The figures are read 0.95 ms after the step.

.. include:: blocks/loop_gain.rst

- LG is 30.4 at tt, 33.3 at ss_cold and 29.1 at ff_hot, against the 12 that the test step needs.
- The output step is 48 to 49 mV against the 51 mV of Ct/Cf times 0.4 V.

Noise at two gmin values
------------------------
The column's noise bench runs at gmin 1e-13, because its ``.noise`` loses accuracy below that once
the logic's kit cells are in the matrix. This run repeats the bench's integration on the core alone,
without the logic, at gmin 1e-13 and 1e-16.

.. include:: blocks/noise_gmin.rst

- The ratio to the shot noise is 1.38 to 1.42 at 1e-16 and 1.38 to 1.47 at 1e-13, within 5% at each
  corner, so the bench's gmin does not decide the noise row.
- The -3 dB corner moves by up to 5% between the two values, and the ratio is normalised to it.

Crossings
---------
``make crossings`` runs each block's shortest bench once on the schematic at the crossings of the
specification's ranges: slow and cold at low supply (the ss_cold corner), fast and hot at low
supply, and passives against transistors (ss devices with low R and C, ff devices with high R and
C). The configuration ``benches/crossings.toml`` adds those corners to the column's, and
``tools/md_table.py`` writes signoff's table of each into ``doc/blocks/crossings.rst``.

.. include:: blocks/crossings.rst

We read from this run:

- Every binding row that these benches carry holds at the four crossings. The transient gain stays
  within 0.27 and 0.54 V/e-fold (0.27 for the uniform 1 pA scene at ff, 70 C, 1.62 V), the
  bandwidth at 10 pA within 681 and 1184 Hz, and the test step error under 8.3%.
- The overshoot on a 20% step reaches 18.1% at ff, 70 C, 1.62 V (10 pA), under the 25% limit, and
  the stretch row at 100 nA reads 10.6% there, as at ff_hot.
- The column draws 6.9 nA at ff, 70 C, 1.62 V and 9.6 nA at ff, 70 C, 1.98 V with high R and C,
  against 2.9 nA at ss_cold. The supply row is judged at tt, but this crossing comes close to its
  10 nA because of the lvt Mp units' leakage (headroom run above), and it is listed as open.

Tester tolerances
-----------------
``make tester`` repeats the testmode bench on the extracted core at tt, ss_cold and ff_hot with TE
and SEL driven between 0.2 V and VDD - 0.3 V, with IREF 20% low and 20% high, and with TSTEP at 0.3
and 0.5 V. Each table gives the worst corner of its condition. The nominal bench reads at most 7.9%
(signoff run), and none of these conditions moves the worst error by more than 0.3 points, so the
datasheet's production window holds with these tester tolerances.

.. include:: blocks/tester.rst
