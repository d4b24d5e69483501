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
Vds of Mn, ``vsd_mp`` is the Vsd of Mp and ``vsd_lim`` that of the current limiter above it.

.. include:: blocks/headroom.rst

We read from this run:

- The least Vds of Mn is 0.36 V (10 pA at ff_hot) and the least Vsd of Mp is 0.20 V (120 nA, the top
  of a 20% step from 100 nA, at ss_cold), so both devices keep more than 50 mV above saturation.
- The clamp holds the amplifier current at 1.0 to 1.4 nA from 1 nA up, over the corners.
- At 10 pA the amplifier current is 109 pA at tt and ss_cold but only 60 pA at ff_hot, where leakage
  into VB holds it above VS. This is why the bandwidth row misses at ff_hot.

Dark start-up
-------------
The core starts from every node at 0 V with a 1 ms supply ramp and 1 fA on each photodiode, and runs
for 10 s.

.. include:: blocks/startup.rst

We read from this run:

- The pA reference starts at every corner (``vns_10s`` is its running value), and VB settles onto VS
  at tt and ss_cold. At ff_hot leakage holds VB 26 mV above VS, as in the slow-element run.
- In the dark the amplifiers run on Ib0 alone, about 0.4 pA each, and the outputs sit 30 to 70 mV
  above VSS at tt and ff_hot. At ss_cold VO still moves by 60 mV/s after 10 s. Test entry from the dark
  is covered by the testmode bench, which waits 100 ms after TE.
- The whole core draws 0.43 to 0.50 nA in the dark.

