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
- Rising, tau_a is 106 ms at tt, 76 ms at ss_cold and 41 ms at ff_hot. Falling, it is 25,
  20 and 13.5 ms, so the falling direction misses the 25 ms budget at ff_hot and the 30 ms floor at
  tt. The well and the gates of Mad both follow VO, so its current is I0 (1 - exp(-(VO - VFB)/UT)),
  which saturates on a rising step and grows exponentially on a falling one.
- At ff_hot the forward-biased VFB diffusion adds about 2.8 pS to the falling conductance. A copy of
  the element without its sidewall still gave 21 ms falling at ff_hot (scratch copy of this run).
- tau_f is 0.45 to 0.55 s on Cb alone. With Cf doubled that is only 4 to 13 times the rising tau_a,
  against the ten times that the plan asks for.
- At ff_hot junction leakage into VB holds it 27 mV above VS (``f0``), where the filter already opens
  exponentially, so its figure there is not a small-signal conductance.

Headroom
--------
The core sees uniform light from 10 pA to 120 nA, and each level settles for 0.5 s. VO is also the
Vds of Mn, ``vsd_mp`` is the Vsd of Mp, ``ib`` the amplifier current in nA, ``vs_pd`` the Vds of Mfb,
``gm_gds_mp`` the intrinsic gain of one Mp unit and ``vb_vs`` the offset of the bias filter in mV.

.. include:: blocks/headroom.rst

We read from this run:

- VS - PD at 120 nA is 0.52 V at ss_cold (1.62 V), and more at the other corners, so Mfb stays
  saturated with a wide margin over the 150 mV that it needs.
- The least Vds of Mn is 0.49 V (10 pA at ff_70C_1v62) and the least Vsd of Mp 0.22 V (120 nA at
  ss_cold), so both devices keep more than 50 mV above saturation.
- Mp's gm/gds is 95 to 217, least at 120 nA in ss_cold, where its Vsd is least.
- VB sits within about 1 uV of VS at every level and corner.
- The clamp holds the amplifier current at 0.83 to 1.36 nA from 1 nA up.
- At 10 pA the amplifier current is 0.20 nA at tt and 0.16 nA at ss_cold, but 0.87 nA at ff_hot and
  0.65 nA at ff_70C_1v62. There the eight lvt units of Mb carry the column's 0.33 nA at a Vsg of
  only 6 mV, below UT, where a diode-connected device carries only a fraction
  1 - exp(-Vsd/UT) of its saturated current. Mp, saturated at the same Vsg, carries about 3.6 times
  its share (scratch operating point of the core at ff_hot), so below 1 nA the amplifier current
  follows the light only weakly at ff_hot.

Dark start-up
-------------
The core starts from every node at 0 V with a 1 ms supply ramp and 1 fA on each photodiode, and runs
for 10 s.

.. include:: blocks/startup.rst

We read from this run:

- The pA reference starts at every corner (``vns_10s`` is its running value), and VB settles onto VS.
- In the dark the amplifier floor sets each amplifier's current, about 0.12 to 0.14 nA at tt and
  ss_cold, so the outputs settle at 0.32 to 0.45 V within 3 s and drift by less than 3 uV/s after
  10 s. Before the floor the amplifiers ran on Ib0 alone, about 0.4 pA each, their output pole was
  seconds long, and at ss_cold VO still moved by 60 mV/s after 10 s.
- The whole core draws 1.8 nA at tt and 1.5 nA at ss_cold in the dark, and 7.7 nA at ff_hot, where
  the low Vsg of Mb gives each amplifier about 0.9 nA (see the headroom run).

Bias filter in the core
-----------------------
VB is lifted by about 14 mV through a 34 fF capacitor in the core at 10 pA, with every Mp gate on VB,
and relaxes onto VS through the filter. ``tau_f_s`` is read between 0.8 and 1.6 s after the kick, and
``offset_mv`` is VB - VS before it.

.. include:: blocks/filter.rst

We read from this run:

- tau_f is 0.73 s at tt, 0.74 s at ss_cold and 0.32 s at ff_hot. At ff_hot the junction of
  VB's one diffusion in the well on VS adds about 1.6 pS to the pair's 1.8 pS, and tau_f is still ten
  times the 25 ms that tau_a must keep there.
- The filter holds VB within 1 uV of VS at every corner before the kick.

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
