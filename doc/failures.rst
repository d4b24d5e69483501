Design failures
===============

Each note gives what failed, the cause and the fix, and names the run. Every run was on the
schematic unless the note names the extracted core. "Scratch run" means an early deck of the core
with an ideal stand-in for the pA reference, which was not kept; the sign-off benches named here are
those in ``benches/``, run with ``signoff sim`` or ``signoff run``.

Adaptive element stalled at low VO
----------------------------------
The first operating point at 10 pA put VO at 0.12 V and VFB at 0.56 V. The gate replica of Mad has
its source on VO, and with the well on VDD the body effect raised its threshold so far that it could
not carry its 1 pA at that VO. GAD fell to VSS, Mad was nearly off and VFB floated on junction
leakage (scratch operating point of the core, tt). Fix: every pfet of the adaptive element sits in
its own well on VO.

Narrow pfets do not scale with width
------------------------------------
With the replica at W=8.4 um and the element at W=0.42 um, Mad carried about 1 pA instead of 50 fA,
and the output adapted with a 0.7 ms time constant (scratch step run at 10 pA, tt). In this kit's models a 0.42 um pfet carries more
subthreshold current than a 4 um one at the same gate voltage. Fix: every slow-element ratio is set by
length at equal width (0.42 um), and every mirror (Mp to Mb, the clamp replica) is built from identical
units.

Adaptive element too fast at ff_hot
-----------------------------------
At ff_hot the adaptation time constant fell to about 7 ms (step bench at ff_hot). Every p+ diffusion of the element is a
diode to the well on VO, and its zero-bias conductance Is/UT is about 1.4 pS at ff_hot, more than the
element's own 1.2 pS. A chain of ten short devices put many such diffusions between VO and VFB.
Partly fixed: each half of the pair is two L=18 devices and VFB carries a single diffusion, which the
weak diode shares. tau_a is now 33 ms at tt, 23 ms at ss_cold and 12 ms at ff_hot (block run in
``doc/blocks/slow_elements.rst``). Rising steps were later brought to 39 ms at ff_hot by a larger Cf
and uncontacted inner diffusions (see "Adaptation four times faster on falling steps" for the
falling direction, which is still open).

Long devices outside the model bins
-----------------------------------
A pfet of W=0.42 um at L=40 found no model at ss and ff, and at L=20 the ss model stopped on a
negative Pclm (slow-element block run). Fix: no pfet longer than 18 um; longer elements are built in series.

Test entry stalled without the weak diode
-----------------------------------------
With the weak diode of Mad removed, the outputs stayed at the rail after TE rose at ss_cold and the
test step read 100% low (testmode bench at ss_cold). Test entry raises each photocurrent by 11 e-folds from the dark, and the
reference-biased pair only slews at its saturation current. Fix: the weak diode is back, drawn on the
VFB diffusion of xmad4.

VS too low for Mfb at 100 nA in ss_cold
---------------------------------------
With Mb at two units of W=2, L=8 the column's 0.8 uA pulled VS so low at ss_cold that Mfb left
saturation and VO went to the rail (headroom block run and step bench at ss_cold). Fix: Mb is four
units at L=4 and Mp six, so k stays 1.5. At 100 nA in ss_cold a uniform step still reads 1.64 V per
e-fold (step bench). A wider Mfb (W=2) to keep it in weak inversion only brought that to 1.29 in a
whole sign-off run of a scratch copy, so it was not kept. The cause was Mb's Vsg: four units carried
0.8 uA at 1.135 V of Vsg, and VS sat 34 mV above PD. Fixed later: Mb and Mp became one
pfet_01v8_lvt unit, and VS - PD at 8 x 120 nA is 0.48 V at ss_cold (headroom block run); the uniform
step at 100 nA reads 0.49 to 0.50 V per e-fold at ss_cold (signoff run, extracted core).

Filter conductance moved with gmin
----------------------------------
At gmin 1e-15 the bias filter's conductance differed by up to 47% from its value at 1e-17, because
gmin on VB shifted its small offset from VS (slow-element block run). Fix: gmin is 1e-16 for every simulation; between 1e-16
and 1e-18 both slow elements agree within 2.2%.

Uniform dim scene too slow
--------------------------
With all eight receptors at 1 pA the amplifiers run at 12 pA and the output pole is slow, so the gain
5 ms after a step is 0.16 V per e-fold at typical (step bench at 1 pA). Kept as the row
``transient_gain_dim``. Fixed later by a floor current from the pA reference through Mb, about
240 pA at tt, so each amplifier runs at about 0.27 nA in the dark (start-up block run): 0.36 V per
e-fold at tt (signoff run, extracted core).

Short sink gave a fraction of its W/L
-------------------------------------
A sink at L=1 um gave 2 times the current of the L=8 unit at equal width instead of 8 times, so the
clamp threshold came out far too low (scratch operating point, tt). Fix: the threshold sink is sized by simulation (W=16, L=0.15)
and its figure is measured, not scaled.

Clamp on VS oscillated
----------------------
A comparator clamp that fed VS from a high-impedance node oscillated at 1 nA (scratch step run, tt). VS carries the gates of
Mb and the sense device (about 0.5 pF), so its pole sat next to the comparator's. Fix: removed.

Clamp on VB fought the bias filter
----------------------------------
A current-mode clamp on VB was stable, but in a bright scene VB sits far above VS, where the filter
opens exponentially and pulls VB down. The clamp lost, and Ib rose ten times from 1 nA to 100 nA
(scratch step runs, tt). In
the dark its mirror leaked about 0.5 pA into VB and held VB 34 mV above VS. Fix: each receptor has three
Mp units in series above Mp, gated by VC from a clamp replica. They are in triode below the clamp
and saturate at about 1.3 nA at tt (headroom block run), and nothing is connected to VB.

Transient gain low
------------------
The first cut gave 0.27 V per e-fold at 10 pA against about 0.4 planned (scratch step run, tt). kappa of Mfb at its bias is
0.82 rather than 0.7. Fix: Ca raised to 728 fF, so 1/beta is about 15.

Test step 21% low
-----------------
With Mn at W=0.5, L=4 its gm/gds was 130, the loop gain about 9 (from the operating point), and the test step read 21% low (testmode bench, tt).
Fix: Mn at W=1, L=8 (gm/gds about 230). The step now reads 17.7% low at typical in the sign-off run,
which leaves little margin.

Dim receptor rang in a bright scene
-----------------------------------
In the column scene the receptors at 10 and 37 pA overshot 34 to 37% (column bench, tt). Their amplifiers run at the
clamped current, so the output pole lands on the input pole. Fix: an nfet (W=4, L=0.5) as a capacitor
from PD to VO adds to the overlap of Mn. The bandwidth at 10 pA fell from 530 Hz to 425 Hz (ac bench, tt).

Noise read 30 to 80 times the shot noise
----------------------------------------
``.noise`` on the whole column referred its output noise with a gain 1000 times below that of ``.ac``
(noise bench, tt).
The kit's logic cells carry no junction geometry, so ngspice sets their drain and source
conductances to 1e3 S, and with gmin at 1e-15 the transposed solve of ``.noise`` loses its accuracy.
A scratch ``.noise`` of the core alone agreed with ``.ac``. Fix: the noise deck raises gmin to 1e-13, where both analyses
agree. ngspice's own ``inoise_total`` integrates a linear sweep as N times the step, so the deck
integrates the spectrum itself. The photodiode's shot noise is the thermal noise of a resistor of
2kT/(qI) held at 27 C and shorted by a 0 V source whose current is copied into PD.

Buffer input range with standard devices
----------------------------------------
With pfet_01v8 the input pair needs about 0.85 V of Vsg at ss_cold, which caps the input near 0.7 V at
1.62 V; an nfet_01v8 pair cannot reach 0.4 V there. Fix: the input pair is pfet_01v8_lvt and the first
stage mirror and output driver are nfet_01v8_lvt. Phase margin is 79 to 81 degrees at every corner
(buffer bench, sign-off run). The input range was swept in scratch decks at six corner crossings.

Selecting a receptor disturbs its output
----------------------------------------
Closing a mux switch shares charge between MOUT (about 50 fF) and VO (10 fF), so the newly selected VO
moves most of the way to MOUT's last level (scratch decks of mux8 with a held VO). Fix: the tester steps TSTEP 1 ms after the SEL edge, and
the receptor recovers well within that.

Reference current and start-up
------------------------------
The self-cascode pA reference gives 1.1 to 1.7 pA per unit sink over the corners, but it draws about
350 pA at typical (``benches/blocks/slowbias_check.sp``, and copies of it at the other corners). Below about 200 pA the self-cascode pair stays in weak inversion and stops setting
the current. From the supply ramp it reaches 95% of VNS in 20 ms at typical and 38 ms at ss_cold.
From a dead state at ss_cold it had not restarted after 3 s (scratch deck starting with VNS at 0), because its start-up is released through
leakage. Fixed later by a dead-state detector (see "Reference did not restart from a dead state at
ss_cold").

Receptor schematic refused by LVS
---------------------------------
LVS of the first receptor cell stopped on ``cwvfb`` and ``cwvo``, because the schematic's estimated
wire loads are ideal capacitors and can't be drawn (LVS of a receptor test cell). Fix: ``make layout``
writes copies of ``spice/receptor.sp`` and ``spice/bias.sp`` without the lines marked as estimated
into ``build/layout/``, and the core's configuration compares against those.

Implants of stacked strips too close
------------------------------------
Mad's four strips at a pitch of 0.8 um each had their own psdm, which left 0.13 um between them
against 0.38 um (psdm.1, KLayout DRC of the receptor cell). The clamp replica's strips in the bias
cell had the same fault. Fix: one psdm covers each stack.

Mad's well too far from its tap
-------------------------------
With a single n-tap at the left end of the well on VO, the right end of Mad's 18 um gates lay more
than 15 um from it (LU.3, Magic DRC of the receptor cell). Fix: a second tap at the right end, joined
to VO on met1.

Gate contact next to a contact strap
------------------------------------
On an L=0.5 um gate the contact pad's li came 0.145 um from the li over the source contacts when
both ran to the same side (li.3, DRC of the bias cell). Fix: the pad of the test inverter's nfet is
shifted 0.1 um towards its drain, whose strap runs the other way.

Ca units joined across their gaps
---------------------------------
Straps running from the VFB bus across the 0.84 um gaps between Ca units left met4 notches next to
the large top plates (met4.5a, Magic DRC of the receptor cell drawn with thirteen 5 um units). Fix:
each unit after the first in a row is joined to its left neighbour by met4 over the whole gap.

Extracted VO to VFB capacitance over budget
-------------------------------------------
Magic extracts 5.5 fF between VO and VFB in each receptor beside Cf's 53 fF, 10% of Cf against the
2% that the architecture allows, and the core_step gain at 10 pA falls from 0.324 V per e-fold on the
schematic to 0.290 on the layout (core_step at tt, both in ``signoff sim``). A lone 5 x 5 um MIM
carries 2.4 fF of this fringe between its own plates (extraction of the device test cell), and moving
Cf clear of the VO wires below it took off only 0.15 fF. Cf later grew to one 7 um unit of about
100 fF, where the extracted VO to VFB capacitance is 7.2 fF. Of that, 4.5 fF is the unit's own fringe,
which every Cf, Ca and Ct unit carries in proportion, so the ratios hold; the other 2.7 fF (2.7% of
Cf) is wiring and stays over the 2% budget. The test step on the extracted core reads 5.7 to 15.6%
(signoff run), inside the 20% limit.

VB held above VS by its own junctions at ff_hot
-----------------------------------------------
At ff_hot VB sat 26 mV above VS at 10 pA, and the amplifier current halved (slow-element and dark
start-up block runs). The filter pair and the bypass switch had their p+ diffusions on VB in wells on
VDD, and each such junction injects about 63 fA into VB there, whatever the gate does. Fix: the pair,
its replica and the bypass switch share one well on VS, and VB has a single diffusion, shared by xmf1
and xmtb. VB now sits within about 1 uV of VS at every corner (headroom block run), and the
bandwidth at ff_hot rose from 239 Hz to 1.36 kHz (ac bench at ff_hot).

Bias filter too fast at ff_hot in its new well
----------------------------------------------
With its junctions on VS the filter gained about 1.6 pS at ff_hot, and tau_f in the column fell to
0.25 s with the Mp gates on VB (scratch copy of the bias filter block run). Fix: Cb from 22 x 22 um to
26 x 26 um, so tau_f is 0.32 s at ff_hot and 0.73 s at tt (bias filter block run).

Reference did not restart from a dead state at ss_cold
------------------------------------------------------
With the supply up, VNS at VSS and the self-cascode and PTAT nodes at VDD, the reference had not
restarted after 3 s at ss_cold (restart block run). Its start-up node was held at VDD by the sense
device and could only fall through the off current of a W=0.42 um nfet into 0.55 pF. The core alone
climbs out of that state in seconds, because its zero-bias current at ss_cold is about 130 fA on
10 pF of mirror gates on VNS.

A first detector tried the zero-bias current of a wide nfet against a copy of the PTAT branch, with
the injectors and pull-downs on its node (scratch copies of slowbias in the restart block run). It
tripped, but the pull-down on the PTAT gate reached the sense device at once and released the
injectors with VNS near 0.1 V, far below its running 0.23 V, so the core still took 2 s at ss_cold.
Fix: the detector only watches the PTAT branch, and an inverter turns a single nfet injector on VNS
fully on. It stays on while the sense stack recharges the detector node, so VNS is lifted past its
operating point before the injection stops. The reference now restarts in 0.30 s at
ss_cold, 39 ms at tt and 14 ms at ff_hot, and draws 344 pA at tt (restart block run).

Test step settled too slowly with the larger Cf
-----------------------------------------------
With Cf and Ca grown to 7 um MIM units, the test step read 16.5% low at tt (testmode bench). The
waveform showed VO still 3.6 mV short of its final value 0.5 ms after the edge, with a time constant
of about 0.18 ms, while the settled step was only 9.6% low. The selected VO carries the mux output
(about 50 fF) besides Cf in series with Ca, so the loop's slow pole C_VO nUT/(Ib kappa beta) moved
out. Fix: ten Mp units (k = 1.25) and four floor sinks raise Ib in test mode, and Ca at eleven units
raises beta. The step now reads 4.7% low at tt, 7.9% at ss_cold and 8.5% at ff_hot (testmode bench).

Loop gain held by Mp
--------------------
Mn at W=0.5, L=16 doubled its own gm/gds to about 455, but the loop gain only rose to about 10 at tt
(testmode waveforms, settled values), because Mp at L=4 has a gm/gds near 200 and then set A near
170 (operating point of the core at 100 pA, tt). Fix: a pfet_01v8 cascode (W=2, L=0.5) between Mp and
VO, gated by VC. Mp keeps 100 to 115 mV of Vsd below the clamp, A is 390 to 450 over the corners
at 100 pA (same operating point), and the testmode bench reads a loop gain of 30 at every corner. At
the clamp Mp is in triode and the limiter sets the current, so the cascode costs no headroom there.

Dim receptor rang at ff_hot with half the Miller capacitor
----------------------------------------------------------
With Cm halved (W=2) to keep A Cm as before, a 10 pA receptor at ff_hot overshot 27.5%, with a peak
0.5 ms after the step (step bench at ff_hot). At high A the worst damping tends to
sqrt(Cm/(kappa beta Cp)), which does not depend on A. Fix: Cm back at W=4; the overshoot there is 20%.

Noise bench lost its operating point at ff_hot
----------------------------------------------
With ten Mp units behind a W=4 cascode the noise bench read 486 times the shot noise at ff_hot. The
operating point that ``.noise`` computes after ``.ac`` failed gmin and source stepping there and fell
back to a transient operating point, which was not the circuit's (the ``.ac`` before it converged).
Nine units, or ten behind a W=2 cascode, converge and read 1.41 (copies of that run). Fix: the
cascode is W=2. The bench's second operating point stays fragile at ff_hot.

Adaptation four times faster on falling steps
---------------------------------------------
The block run now steps VO by 70 mV both ways. At tt tau_a is about 106 ms rising but 25 ms falling,
and at ff_hot 41 ms and 13.5 ms (slow-element block run, four-device stack; 39 and 12 ms with the
six devices as drawn). The well and the gates of Mad both follow
VO, so its current is I0 (1 - exp(-(VO - VFB)/UT)): it saturates when VO rises and grows
exponentially when VO falls. At ff_hot the VFB diffusion in the well on VO adds about 2.8 pS when
forward-biased; a scratch copy without its sidewall still gave 21 ms falling. Moving xmad4 into a well
on VFB gave 23 ms, but puts about 20 fF of gate over that well between GAD and VFB, which reaches Cf
through GAD. With the whole stack in one well on its midpoint MID, each end sees only half the step,
and a scratch copy of the run gave 106 and 35 ms at tt and 48 and 26 ms at ff_hot. That well would
float on a node that carries femtoamperes, and the kit's only model of a well to substrate junction
(ps2dn) leaks about 0.1 pA per um2 at ff and 70 C, so it was not kept. Open: no sizing of this
element meets 25 ms falling at ff_hot and the 30 to 120 ms window at tt in both directions.

Test mode selected the wrong receptors
--------------------------------------
The receptor that moved at each of the eight test steps was 0, 1, 2, 3, 3, 3, 4, 5 at tt and 0, 2, 4,
6, 0, 2, 4, 6 at ff_hot, and 0 to 7 only at ss_cold (scratch copies of the testmode bench writing all
eight outputs). The test step row judged AOUT only, so it did not show this, and at tt and ff_hot some
receptors were never tested.

The logic was not at fault. In the tt run the bit-2 flop had its D input high at the fourth SEL edge,
yet its master node flipped within one 0.5 ns time step and the flop kept its old state. The kit's
cell netlists carry no junction areas, so their inner nodes hold a few fC, and ngspice's default charge
tolerance (chgtol, 1e-14 C) let the time step grow past the cell's own transitions. A scratch deck of
test_ctrl alone, with the tester's 1 kohm and 2 pF on SEL, miscounted at tt and ff_hot with the
dfrtp_1, _2 and _4 flops alike and counted correctly with chgtol at 1e-18 C. Fix: chgtol=1e-18 in
the [spice] options of both configurations, and the testmode bench now also reads the step on the
output of the receptor meant to be selected and reports the worse of the two reads, so a step that
reaches AOUT from another receptor reads near 100% (99.5% at ff_hot without the fix, scratch run).
The loop gain moved to its own block run (``doc/blocks/loop_gain.rst``), because the column deck
cannot reach the extracted core's VFB by its schematic name.

Bias filter under ten times tau_a after Cf doubled
--------------------------------------------------
With Cf at one 7 um unit, tau_a doubled, but tau_f in the column stayed at 0.89 s at tt, 0.90 s at
ss_cold and 0.40 s at ff_hot, only 8.5 times the rising tau_a of 106 ms at tt (bias filter block
run, before the change). Lengthening the pair from L=12.8 to 16 or 18 slowed it by only 1.20 and
1.32 times at tt, and a replica at L=2 instead of 4 gave almost nothing at ss_cold (scratch copies of that
run), because narrow pfets do not follow 1/L here. Fix: the pair at L=18 and the replica at L=3, with
Cb unchanged. tau_f is 1.37, 1.17 and 0.60 s, 12.9 to 15.4 times the rising tau_a (bias filter block
run), and the outputs are within 2.1 mV of their adapted level 3 s after a supply ramp at every
corner (ramp bench at the three corners).

Amplifier current at 10 pA set by Mp's leakage at ff_hot
--------------------------------------------------------
At ff_hot and 10 pA each amplifier runs at 1.00 nA against 0.32 nA at tt, and Mb's eight units carry
the column's 0.40 nA at a Vsg of 6.9 mV, below UT, so Mb is in triode while Mp is saturated (headroom
block run). The cause is the lvt unit itself: at ff and 70 C it carries 0.22 nA with its gate on its
source, four times its share, and in the core Mp carries 0.10 nA a unit at a Vsg of -25 mV behind the
limiter's 32 mV (scratch operating point of the core). With VB at VDD it would still carry 86 pA, so
no level shift under Mb's drain can take more than 14% off, and more floor current only adds to it.
Not fixed: it costs supply current at ff_hot only (8.7 nA for the core in the dark, dark start-up
block run). Open: an Mp unit of higher threshold would remove it.

Transient stalled after a light step on the extracted core
----------------------------------------------------------
On the extracted core the core_step bench at ff_hot and 10 pA took 598 s, against about 10 s for the
other five points (``signoff run signoff/core.toml``, first cut of the 35 um receptor cell). After
the light step at 2 ms the time step fell to a few ns from 2.0136 ms on, while no node moved by more
than 0.1 mV. The node that held it was TE, which the bench ties low through 1 kOhm and 2 pF. Magic
coupled it by 24.7 fF to VNS, whose rail ran beside TE's, and by 1.6 fF to VS, through Mb's VS strap
under the TE rail. TE sat at 12 pV and moved by about 0.1 pV from one step to the next, and with
abstol at 1e-16 A that is enough current in its 2 pF to fail the truncation check at every step.
Scratch copies of the deck ran to 2.5 ms in 5 s without TE's coupling capacitors, and stalled again
with the coupling to VS alone. Fix: TE is the outermost rail, beside VDD only, and Mb's VS drain faces
the VS rail. TE now sees 1.4 fF to VNS and 0.5 fF to VS, the six points of the row run in 10 s, and
the column's step bench at tt runs each background in 17 to 32 s (extracted). The previous drawing
had the same rail order, and its column step bench stalled at the single-receptor step at 80 ms at
tt. That drawing was not rerun, so its cause is likely the same but not shown.

The column's step bench on the extracted core still stalls at ff_hot and 100 nA, 8 us after the
falling step of receptor 0 at 120 ms (``signoff sim signoff/sulith.toml step --corner ff_hot --at
ibg=1e-7``, stopped after 372 s; 12 s on the schematic). The tester pin holds TE through the same
1 kOhm and 2 pF, and the core still couples TE by 1.2 fF to VB, 0.5 fF to VS and 1.4 fF to VNS.
Scratch copies of the run finish in 13 to 16 s without the core's TE capacitors, with the pin's
capacitance at 2 fF, or with abstol at 1e-14 A, and take 39 s with only the coupling to VB. A met2
shield on VSS between the test inverter's TE line and Cb's VB plate lowered TE to VB to 0.85 fF and
did not help, so it was not kept. The stall comes from the truncation check on the pin's 2 pF at
abstol 1e-16 A, and no drawing removes every femtofarad from TE. Fix: abstol is 1e-15 A in both
configurations. The same point then runs in 32 s (scratch copy with chgtol at 1e-18 C), and on the
schematic the step bench's gains at tt and ss_cold moved by under 0.2% and the ramp bench's end
values not at all between abstol 1e-16 and 1e-15 A (scratch copies of both configurations).

Bias filter pair at L=18 did not fit the bias cell
--------------------------------------------------
With xmf1 and xmf2 lengthened from 12.8 um to 18 um, the filter's single strip (VS, xmtb, VB, xmf1,
MIDF, xmf2, VS, xmfr, GF) grew to 42.5 um and ran past the 35 um bias cell. ``signoff run
signoff/core.toml`` failed DRC (nwell.1, diff/tap.11 and poly.5 around x = 39 to 43 um) and LVS,
where the well on VS merged with other nets. Fix: the pair sits one device to a strip on two strips
under one shared poly column, with the bypass and the replica at the left ends and MIDF contacted at
the right ends and joined in li. VB keeps its single diffusion between xmtb and xmf1. MIDF now reads
ad=0.122 and pd=1.42 on each side in the extracted netlist, against 0.063 and 0.72 when it was an
uncontacted 0.3 um diffusion. The same run then passed, and the core kept its size.

Model gain 12% high at 100 nA
-----------------------------
The first fit of Mfb (EKV, fitted on the log of the current over the light sweep to 100 nA) gave a
transient gain of 0.58 V/e-fold at 100 nA against the extracted core's 0.52 at tt, and 12% high at
ss_cold (model bench, first versions). The fit matched VFB within 2 mV but its slope against ln I at
the top within only 8%, and the 20% step rose past the sweep's last point. Fix: the light sweep runs
to 178 nA, Mfb is fitted on VFB and on its slope against ln I, and its kappa is linear in the gate
voltage. The worst error is now 3.7 to 4.6% over the corners, still at 100 nA.

Mirror ratio of 236 at ff_hot
-----------------------------
The load was first fitted as k times the column current plus the floor, which assumes that Mb is
saturated. At ff_hot Mb runs on leakage at about 6 mV of Vsg with 10 pA per receptor, where its
current is a fifth of what its gate drive gives a saturated Mp, and the fit returned k = 236 with the
clamp holding every load (model bench at ff_hot). Fix: the load follows Mb's forward term at the
measured Vsg, as Mp does in the circuit. k is now 0.73 to 0.88 at every corner, below the units'
10/8 because the clamp devices in triode take a few mV of Mp's Vsg.

Block runs slow under signoff's start-up file
---------------------------------------------
The model bench's DC sweeps took about 3 s a point (``dc_gain`` did not finish in 6 minutes), against
0.2 s by hand. signoff's start-up file sets ``ngbehavior=hsa``, and under it every DC point of the
receptor fell back to gmin stepping. The operating points agreed within 0.02% with and without it.
Fix: ``model/fit.py`` runs its decks with a start-up file of its own that sets one thread only. The
bench takes about a minute at each corner.

OpenROAD flow: ABC given a 100 ps target
----------------------------------------
The stock flow read the SDC's 100 ns period as picoseconds and passed ``abc -D 100`` to synthesis
(``make flow``, first version). Fix: ``ABC_CLOCK_PERIOD_IN_PS`` is 100000 in ``flow/config.mk``. The
netlist came out the same for this design.

OpenROAD flow: outputs in the flow's own tree
---------------------------------------------
The flow's work folder defaults to the folder that make runs in, and the installed flow tree is
writable, so a run from there would leave results inside it. Fix: ``flow/run.sh`` sets ``WORK_HOME``
under ``build/flow`` (or the run's own folder under signoff) and runs make from there.

Amplifier current set by leakage at ff_hot
------------------------------------------
At ff_hot each amplifier runs at 1.0 nA with 10 pA on every receptor, where the light and the floor
ask for about 0.4 nA, and the dark core draws 8.7 nA (headroom and start-up block runs). The lvt Mb
carries its share of the column's 0.3 nA at 7 mV of Vsg, in its linear region, because its
zero-bias current at ff, 70 C is larger than that. Each Mp unit sees the same Vsg with its drain far
from its source and carries several times more, up to the clamp. Three changes of the shared unit,
each in Mb and in every Mp (headroom block run, scratch copies of the schematic):

- W=1 um in place of 2 um at L=4: 0.90 nA at 10 pA and ff_hot, 9% less, because these narrow pfets
  do not scale with W. VS - PD at 120 nA and ss_cold 0.43 V.
- L=8 um in place of 4 um at W=2: 0.69 nA, 31% less. VS - PD at 120 nA and ss_cold 0.41 V, but ten
  units at L=8 do not fit the receptor cell's 35 um strips.
- pfet_01v8 in place of the lvt device: 0.36 nA, so the amplifier follows the light again, but VS -
  PD at 120 nA and ss_cold falls to 20 mV, where Mfb leaves saturation (the first cut's fault).

None was kept. The supply row is judged at tt, where the column draws 3.6 nA. Removing the leakage
needs a unit of higher threshold and several times the W/L of today's, which means redrawing the
receptor cell.

Model bench read its gains its own way
--------------------------------------
The first model bench took each transient gain against the output 0.1 ms before the step, while the
step bench takes it against the mean of the 0.5 ms before, and it read its tables with a reader of
its own. Both views of the model row were therefore measured by code that the step bench's tests do
not cover. Fix: ``model/fit.py`` and ``model/staircase.py`` call ``step_gain`` and ``read_waves`` of
``tools/step_figures.py``. model_gain moved from 3.80 to 3.77% at tt and from 4.61 to 4.56% at ff_hot
(``signoff run signoff/sulith.toml``), and the staircase's run needed a 50 us step limit so that the
0.5 ms before each edge holds enough points.

VO and VFB coupled beside Cf
----------------------------
With Cf first drawn as eight 2.5 um units with their top plates on VO and their plate on VFB, Magic
extracted 9.9 fF between VO and VFB (``signoff extract signoff/core.toml core``). The eight units
drawn and extracted alone carry 6.6 fF, so the wiring added 3.3 fF, 3.3% of Cf against the 2%
budget. Cf's VO top plates faced the VFB top plates of Ca and the VFB bus on met4, and its VFB plate
lay over VO wiring in the nfet row and the VO well. Fix: every top plate is on VFB and Cf's plate on
VO, so VO and VFB meet only in the units and at the spines. The same extraction reads 8.2 fF, 1.6 fF
beyond the units' own term.

End dummies kept by LVS
-----------------------
The first end dummies of the mirror strips had their gate on the net of their two diffusions (XP or
XQ), and the next ones had it on VDD. LVS found 18 and then 26 pfet_01v8_lvt in the layout against 9
in the schematic (``signoff run signoff/core.toml --only drc,lvs``): it drops only a device whose
terminals are all on one net, and an end dummy shares a diffusion with a working unit. Fix: the
gates stay on VDD, and the receptor's schematic names the dummies that LVS keeps (``xmpd1`` to
``xmpd4`` and ``xmbd4`` to ``xmbd6``) as well as the three on VDD alone.

Supply coupled into VFB through the shield
------------------------------------------
Over each receptor's VDD well the met5 shield is on VDD and lies over four of the grid's ten rows
of top plates, all on VFB, and Magic extracts 29.8 fF from VFB to VDD (``signoff extract signoff/core.toml core``). The
loop holds VFB, so above the adaptation corner VO moves by about 29.8/108, 0.28 times the VDD ripple.
A scratch copy with the receptor cells' shield all on VSS read 0.55 fF, with VB's and VS's
capacitances unchanged to 0.2 fF, because the Ca plates on met3 already hide the VB and VS rails and
the mirror's gates from met5. Fix: the shield over the receptor cells is on VSS, and VFB now sees
0.57 fF to VDD (``signoff extract signoff/core.toml core``). The spot of the VDD tie holds an 80th
Ca unit.

Model off the drawn core after the shield
-----------------------------------------
With the shield drawn, the model bench read 9.0% at tt and 10.95% at ff_hot against the 10% limit
(``signoff sim signoff/sulith.toml model``), where it had read 3.8 and 4.6%. The model's capacitances
came from block runs of the receptor's schematic alone, and the shield adds 66 fF to VFB, 37 fF to
VSS and 29 fF to VDD, so the model's 1/beta was about 5% low. Fix: ``model/fit.py`` adds the
extracted core's mean wiring capacitance per receptor to the block runs' capacitances (see "Model
missed the falling-first step" below).

Overshoot of 43% on a falling-first step at ff_hot
--------------------------------------------------
The step bench first stepped the light down only after a rise, when VO still sat tens of mV above
its adapted level. With a 20% fall from the adapted level added (all eight receptors and receptor 0
alone, each from its own operating point), the overshoot row reads 43.4% at ff_hot and 100 nA against
its limit of 25%, and 16.9% at tt and 16.8% at ss_cold (step bench at each corner, extracted core).
The transient gain of that step is the lowest of the row, 0.2503 V/e-fold at ff_hot and 10 pA,
0.2965 at tt and 0.2668 at ss_cold.

There is no ringing. At ff_hot and 100 nA VO falls 121 mV within 50 us and then recovers without
a turn: VO - VFB is -111 mV at 0.05 ms, -92 mV at 1 ms, -55 mV at 5 ms and -31 mV at 12 ms, with
VB and PD within 0.5 mV and VS 17 mV higher as the column current fell (probe of the step bench's
deck). The adaptive element opens
exponentially as VO falls below VFB, and the VFB junction in the well on VO is forward-biased, so
the output recovers fastest when the excursion is largest. The overshoot is read against the
exponential that fits the 5 to 12 ms window, and that envelope, extrapolated back to the step,
reads about 80 mV where the output reached 111 mV. The cause is the one recorded under "Adaptation four
times faster on falling steps".

On the schematic at ff_hot and 100 nA (scratch step deck with VFB and GAD probed) VO - GAD stayed
within 5 mV of its 320 mV while VO fell, so the pair's gates followed VO at once through their own
capacitance over the well on VO. Fix: a gate hold capacitor (xmcg1 and xmcg2, nfet gate from GAD to
VSS) makes GAD follow a falling VO only as fast as the 1 pA sink xmas discharges it, while a rising
VO still pulls GAD up at once through the replica. On the schematic at ff_hot the falling-first
overshoot at 100 nA read 38.1% without it and 9.6% with 32 um2, and at 10 pA the lowest gain of the
row read 0.263 with 32 um2 and 0.277 with 64 um2, against 0.250 on the extracted core without it.
With 32 um2 the extracted core reads 7.1% at 100 nA and 9.8% at 10 pA (step bench at ff_hot). The
two notes below give what set the size.

Noise bench lost its operating point with the larger hold capacitor
--------------------------------------------------------------------
With 64 um2 on GAD the noise bench read 436 times the shot noise at ff_hot on the extracted core
(signoff run signoff/sulith.toml). The operating point of its .noise analysis failed gmin and source
stepping and came from ngspice's transient fallback, which leaves the fA nodes unsettled; the bias
filter's Ib0 sink then dominated the output noise. The same deck read 1.41 on the schematic, and an
explicit op before the analysis gave sane node voltages, so the circuit is not at fault. Raising
itl1 and gminsteps did not help. Fix: 32 um2, at which the extracted core reads 1.46 at ff_hot
(noise bench), while the falling-first overshoot stays under 10%.

Test step read too early with the hold capacitor
-------------------------------------------------
With GAD held, the pair's gate capacitance over the well on VO loads VO, so the test loop settles
more slowly. At ss_cold the extracted core read 15.1% low 0.5 ms after the TSTEP edge without the
hold capacitor, 19.9% with 16 um2 and 21.4% with 64 um2 (testmode bench), while the same waveforms
read 5.0, 6.8 and 7.3% 1 ms after the edge: the step was still settling with a time constant near
0.25 ms, and the droop from adaptation is smaller with GAD held. Fix: the tester reads each step
1 ms after its edge and lowers TSTEP 1.5 ms after it, which adds 4 ms to the test.

Model missed the falling-first step
-----------------------------------
With the falling-first step in the model bench, model_gain read 9.05% at tt, 10.24% at ss_cold and
8.16% at ff_hot (model bench at each corner). At tt the model's gain was 6 to 9% low on that step
and within 4% on the others. A probe of the extracted core at tt and 10 pA showed the pair's Vsg (VO - GAD) 11 mV
below its DC level 1 ms after the step, while the model held the pair's gate at a fixed Vsg below
VO, so the model's pair opened faster. GAD follows VO through its 55 fF of gate over the well on VO,
and the rest of its charge must come from the replica against its 1.2 pA sink. The schematic block
runs also carry none of the extracted wiring, which puts 7 fF of the 12 fF on GAD to VSS and other
quiet nets and adds 7.2 fF to Cf and 71 fF to VFB. Fix: GAD is a node of the model, with the replica and its sink fitted
from a new block run (dc_replica) and its capacitances from ac_caps, and the extracted core's mean
wiring is added to every capacitance. GAD alone brought model_gain to 7.78, 9.70 and 7.59%, and
with the wiring it reads 4.65, 6.36 and 2.72% at tt, ss_cold and ff_hot.

Logic bench passed a binary counter
-----------------------------------
The self-checking bench compared EN with a binary model of the selected index after each input
edge had settled. A binary counter with the same one-hot decode gives the same settled EN at every
check, so the bench passed it, although its edges from 1 to 2, 3 to 4, 5 to 6 and 7 to 0 change two
or three flops at once and the decode can raise a third receptor's EN while they settle. The
property the Gray count is there for was never observed. run.sh also exited 0 when the bench
counted failures, because it only checked that a count was printed. Fix: the bench reads the counter's flops in both
views (the register is named count in the RTL and keeps that name in the netlist), requires exactly
one flop change on each counted SEL edge and none on the others, collects every EN bit raised
between an edge and its check, and after the sequence drives probe copies of both views through the
intermediate states of every transition seen. Against tests/faults/binary_counter.patch it counts
4022 failures (2011 in each view), and run.sh exits 1 when either count is not zero. signoff reads
a command bench that exits non-zero as a run with no value, so a fault aimed at the row
logic_bench was not counted as caught, for this patch nor for the reset-polarity one
(``signoff run signoff/sulith.toml --only faults``). Fix: both faults are judged by run.sh itself,
as [[fault]] entries with its command and the text it prints on a failure count.

Threshold sink drawn as eight narrow fingers
--------------------------------------------
The clamp's threshold sink Mi was one W=16, L=0.15 device in the schematic and eight fingers of W=2
in the drawn bias cell. LVS merges parallel devices, so it matched, but the narrow fingers fall in
another model bin. At each corner's VNS and 1 V of drain, one W=16 device carries 73, 79 and 52 pA
at tt, ss_cold and ff_hot, and eight W=2 fingers 209, 66 and 745 pA (single-device operating points
in a scratch deck). With the fingers the clamp no longer bounded the amplifiers at ff_hot, each ran
on Mp's zero-bias current at 2.28 nA with 10 pA of light, and the column drew 20.6 nA at ff_hot
(idle bench, extracted core). Written finger by finger, the schematic gave the same 20.6 nA.

Fix: every device that the layout draws as fingers or as a strip of units is now one instance a
finger in the schematic, with its junction areas split as Magic extracts them (the floor sinks, Cm,
Mp, Ml, the clamp replica, the Ib0 sink and the filter strips). Mi is drawn as the schematic had it,
one W=16 finger, lying along the nfet row with its gate contacted at one end. In that bin the sink
carries less at ff_hot than at tt, and fingers of W=7 and 8 behave the same, while W=3 to 5 at
L=0.15 carry three times more (single-device operating points). The clamp then stops each
amplifier at 1.29, 1.00 and 1.35 nA at tt, ss_cold and ff_hot with 100 nA of light and TE high
(operating points of the idle bench, schematic), and the column draws 3.12, 2.60 and 9.53 nA at
10 pA (idle bench, extracted core).

A first fix drew Mi as three fingers of W=3.5 at L=1, which follow the reference within 20% over
the corners. It held the column at 8.39 nA at ff_hot, but stopped the amplifiers at 0.86 nA at tt,
so at 100 pA every amplifier was already clamped. The planted fault that shorts the bias filter
then read at most 0.575 V/e-fold at tt, 0.535 at ss_cold and 0.530 at ff_hot, and no corner caught
it (step bench with the fault applied, extracted core). With the W=16 sink the fault reads 0.630
V/e-fold at tt and 100 pA (step bench at tt with the fault applied, extracted core).

Amplifier current at ff_hot bound by the clamp
----------------------------------------------
At ff_hot and 10 pA the lvt Mp units would carry 2.28 nA an amplifier on their zero-bias current,
with Mb at 6 mV of Vsg (operating point of the idle bench with the threshold sink drawn as eight
narrow fingers, schematic). With the sink as drawn now the clamp bounds it. Ml drops 32 mV, Mp's
Vsg is reversed, and each amplifier runs at 1.00 nA, against 0.29 nA at tt (idle bench operating
points, schematic). The current is set by the clamp and not by the light, and the column draws
9.53 nA at ff_hot, of which the core is 8.44 nA (idle bench, extracted core).

Shared diffusions lumped on one device
--------------------------------------
The schematic gave a diffusion shared by two devices to one of them (xmad6 ps=1.0 with xmw1 pd=0.42
on VFB, xmf1 ad=0.122 pd=1.42 with xmtb pd=0 on VB), while Magic splits it between the two (0.061
and 0.71 um each). The kit's junction current does not follow the summed perimeter: at ff_hot and
0.1 V of reverse bias a pfet drain (W=0.42) adds 8 fA at pd=0.71, 26 fA at 1.0 and 51 fA at 1.42,
and nothing at 0.42 (single-device operating points, scratch deck). At that bias the schematic's
VFB junction therefore carried 1.6 times and its VB junction 3 times the current of the drawn ones. With the split as drawn the
slow-element block run gives tau_a 127, 99 and 42 ms rising at tt, ss_cold and ff_hot (105, 84 and
39 ms before) and 30, 25 and 13 ms falling (26, 22 and 12 ms), and the bias filter block run gives
tau_f 1.67, 1.40 and 0.74 s (1.41, 1.21 and 0.58 s). Runs with one file reverted at a time place
the tau_a change in the receptor's lines and the tau_f change in the bias block's. The column benches
run on the extracted core, which always had the split, so their figures do not move with it.

Select counter skipped receptors on slow SEL edges
--------------------------------------------------
With SEL edges of 1 us (and of 300 ns) at ff_hot, test_ctrl advanced by more than one receptor on a
pulse. The enabled receptor after successive pulses read 0, 2, 5, 2, 7, 2, 5, 2, 5, 2 (schematic run
of test_ctrl alone as synthesised, on the kit's transistor-level cells, SEL through 1 kohm and 2 pF,
not kept as a bench). SEL clocks the three dfrtp flops directly. While a slow edge crosses the
threshold, each flop's internal clock phases overlap and pass its input for several ns, so the new
count races through the Gray logic into the next flop within the same edge. The testmode bench
drives SEL with 1 ns edges, so it never showed this. Fix: the datasheet limits SEL edges to the
testmode bench's. The logic is unchanged, so slower edges still miscount at ff_hot.
