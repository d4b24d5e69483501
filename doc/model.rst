Receptor model
==============

``model/receptor.va`` is a Verilog-A model of one receptor (``sulith_receptor``) and of the column's
shared bias (``sulith_bias``), written for OpenVAF. It is continuous-time only. ``make model``
compiles it to ``build/model/receptor.osdi``, and ngspice loads it with ``pre_osdi``. Eight receptor
instances share one bias instance through VS and VB, as the drawn core does. The test legs, the
bypass and the clamp replica are left out, so the model covers normal operation with TE low. A
step on CTB still moves the output by Ct over Cf.

Equations
---------

UT is kT/q at the simulation temperature. Voltages are taken from VSS, or from VDD for the pfets.

- Mfb carries the photocurrent from VS into PD. It is an EKV device with its source on PD and its
  pinch-off voltage ``vp = (kappa_fb + dkappa_fb (VFB - vt_fb)) (VFB - vt_fb)``, so
  ``I = ispec_fb (F((vp - VPD)/UT) - F((vp - VS)/UT))`` with ``F(u) = ln^2(1 + e^(u/2))``.
- Mn sinks ``is_n exp(VPD/(n_n UT)) exp(VO/(A n_n UT))`` from VO. A is the amplifier's DC gain
  dVO/dVPD at a fixed load current, so it sets Mn's drain conductance.
- The load Mp copies the column current through VB. Before the clamp it is
  ``k ispec_b F((VDD - VB - vt_b)/(n_b UT))``, the same law as the diode Mb, and the clamp limits it
  softly to ``iclamp`` with the exponent ``m_clamp``. It falls off as
  ``1 - exp(-(VDD - VO)/vsat_p)`` when VO comes within a few tens of mV of VDD.
- The adaptive element carries ``ispec_ad (F(vp/UT) - F((vp - V)/UT))`` for V = VO - VFB, with
  ``vp = vp_ad + (VO - GAD - vsg_ad)/n_ad``. Its well follows VO and its gates follow VO through the
  replica, so it saturates with VO above VFB and opens below it, which is the sinh-like conductance
  of the pair.
- The gate node GAD is a node of the model. The replica sources
  ``isink_ad exp((VO - GAD - vsg_ad)/(n_ad UT))`` into it and the sink on the pA reference takes
  ``isink_ad`` out, with ``cgv`` to VO, ``cgf`` to VFB and ``cgs`` to VSS. On a falling step GAD
  follows VO only as fast as the replica outruns its 1 pA sink, so the pair's Vsg drops by about
  10 mV for a few ms (extracted core, tt, 10 pA) and the pair opens more slowly than its DC curve
  says. The weak diode adds ``iw exp(V/vw)(1 - exp(-V/UT))`` and the
  VFB junctions in the well on VO add ``-ij (exp(-V/UT) - 1)``.
- Cf, Ca and Ct form the divider, with every parasitic capacitance of the receptor lumped onto the
  five nodes.
- In the bias, Mb is a diode-connected EKV device, ``ifloor`` is the floor sinks' and Ib0's
  current out of VS, and the filter carries ``ispec_f (F((vp_f + VB - VS)/UT) - F(vp_f/UT))`` plus
  the VB junction in the well on VS. Cb and the Mp gates hold VB to VDD.

The transient gain then follows from the fitted parameters as
G0 = UT/kappa x (Cf + Cvfb)/Cf x LG/(1 + LG), with LG = A kappa beta. The model bench prints G0 and
LG with the parameters.

Parameters from block runs
--------------------------

The model bench (``signoff sim signoff/sulith.toml model --corner CORNER``, and every corner in
``signoff run signoff/sulith.toml``) runs ``model/fit.py``. It simulates the receptor, bias and
slowbias schematics of ``$SIGNOFF_NETLIST`` at the corner of the run, fits the parameters, writes
``model_cards.spice`` into the run's folder, and then runs the drawn core (extracted) and the model
on one stimulus. Nothing is kept between runs.

================  ============================================  ==========================================
Deck              Block run                                     Parameters
================  ============================================  ==========================================
dc_light          one receptor on the bias, uniform light       Mfb (fitted on VFB and on its slope
                  from 1 pA to 178 nA, DC                       against ln I), Mb, floor, mirror, clamp,
                                                                Mn (with A)
dc_gain           PD held within 4 mV of its 10 pA level, VB    A
                  held, DC
dc_load           VB, PD and VFB held at their 10 pA levels,    vsat_p
                  VO driven up to VDD, load read in the
                  receptor's supply, DC
dc_slow           VO and VFB held, VO - VFB from -0.3 to        adaptive element
                  +0.35 V; VS and VB held, VB - VS from
                  -0.2 to +0.2 V, DC                            bias filter
dc_replica        VO and VFB held, GAD driven 60 mV either      isink_ad, n_ad, vsg_ad
                  side of its 10 pA level, DC
ac_caps           every node held at its 10 pA level, GAD       the capacitances of the receptor, of GAD
                  included, one driven at 1 kHz at a time       and of VB and VS
================  ============================================  ==========================================

In every deck that holds the receptor at 10 pA a 70 pA sink on VS stands for the other seven
receptors, and in dc_light the sink follows the light as seven receptors would.

The receptor's schematic carries no wire loads now that the core is drawn, so ``model/fit.py``
reads the capacitors of the extracted core from ``$SIGNOFF_NETLIST`` and adds the mean wiring of the
eight receptors to the fitted capacitances (wires between VO, VFB, PD and GAD to the coupling
terms, every other wire to the node's capacitance to VSS). This adds 7.2 fF to Cf, 71 fF from VFB,
16 fF from VO, 5.3 fF from PD and 11.6 fF from GAD, 4.3 fF of it to VO. A schematic core
(``--schematic``) has no capacitors and adds nothing, and an extracted core without one of the
receptor nets fails the bench.

The block runs use ngspice's own start-up file. Under signoff's (``ngbehavior=hsa``) every DC point
of the receptor fell back to gmin stepping and took about 3 s, and the operating points agreed
within 0.02% at tt.

Model against transistors
-------------------------

The stimulus is two scenes of eight receptors with their photodiode models and 10 fF loads. In the
mixed scene receptor k sees 10 pA x 10^(4k/7), from 10 pA to 100 nA, and in the uniform scene all
eight see 10 pA. Each scene is run twice from its own operating point, as in the step bench: every
receptor's light falls by 20% at 2 ms and returns at 40 ms, and then rises by 20% at 2 ms and
returns at 40 ms. The transient gain is read 5 ms after each edge against the mean of the 0.5 ms
before it, with the step bench's own measurement (``tools/step_figures.py``).
``model.gain_error_pct`` is the largest difference of the 64 gains from those of the extracted
core, over the transistors' gain. The bench takes about 40 s at tt on one thread.

.. include:: model_compare.rst

Planted fault
-------------

``tests/faults/cf_halved.patch`` draws Cf at half its area in the schematic and in the layout. On a
patched copy at tt (``signoff sim`` of the model bench, by hand) the extracted core's gains rose to
0.62 to 0.92 V/e-fold and the model's to 0.61 to 0.91 V/e-fold, with Cf fitted at 57.6 fF instead of
107.7 fF, so the model's gain moved with the circuit and ``gain_error_pct`` read 6.1%. In
``signoff run`` the fault is caught by the row transient_gain.

Staircase
---------

``make staircase`` runs the model bench at tt for its parameters and then the model alone: all
eight receptors step through six backgrounds from 1 pA to 100 nA, five decades, each held for 2 s
and then carrying ten periods of a 5 Hz square wave of 20% contrast. The table gives each level's
adapted output and its transient gain 5 ms after the edges of the last four periods, taken as the
step bench takes it. The model run takes about 25 s after the model bench's minute, and is kept out
of CI because it adds nothing that the rows do not judge.

.. include:: model_staircase.rst

.. image:: staircase.png

The gain stays between 0.30 and 0.52 V/e-fold over the five decades. It rises above 10 nA, where
Mfb leaves weak inversion. With the gate hold capacitor on GAD, falling edges now read up to 3%
higher than rising ones, because the pair no longer opens faster on a fall. A decade step settles within one to two seconds.
