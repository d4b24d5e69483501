Sulith photoreceptor column
===========================

Sulith is a column of eight adaptive logarithmic photoreceptors for an always-on vision sensor, on
SKY130 at 1.8 V. Each receptor turns its photocurrent into a voltage that follows the logarithm of
the light, with a transient gain of 0.29 to 0.53 V per e-fold (sign-off table below) for changes
faster than about 0.1 s, and a slow adaptation that removes the background. The amplifiers are
biased by a mirror of the column's own summed photocurrent, so the column draws about 3.1 nA in a
scene of 10 pA per receptor at tt (idle bench, in the sign-off run of the table below) and speeds up
as the light grows. A test port lets a production tester check each receptor's transient gain
without light.

Every figure below names the run that made it. "Extracted" means the drawn core (eight receptors
and the shared bias) simulated from its layout with Magic's capacitance extraction, with the other
blocks as schematics. "Schematic" means the hand-written SPICE netlists, and "model" the Verilog-A
model of ``doc/model.rst``.

Block diagram
-------------

::

   light --> PD[i] --> receptor[i] --> VO[i] -------------------------------> next stage
              ^   ^        |  ^  ^                                   |
     VTG -----'   |        |  |  '-- TSTEP (Ct into VFB)              |
                  |   VS <-'  '-- VB, VC     receptor x 8             |
                  |   |           ^                                   v
                  |   '-> bias ---'  (Mb, bias filter, Cb, clamp)   mux8 --> buffer --> AOUT (10 pF)
                  |        ^ slowbias: pA reference for Ib0 and the slow elements
     IREF --> testbias --> test legs, buffer bias          EN[7:0] -'        ^ TE
     TE, SEL --> test_ctrl (3-bit Gray counter, one-hot decode) ------------'

Each receptor holds a feedback nfet Mfb on its photodiode node, a common-source amplifier Mn with a
mirrored load Mp, an adaptive element of back-to-back pfets from VO to VFB, and the MIM divider Cf
(VO to VFB) and Ca (VFB to VSS). The shared diode Mb carries the summed photocurrent plus a small
floor, and a slow bias filter with Cb passes it to every load.

Pins
----

=========  =========  ======================================================================
Pin        Direction  Function
=========  =========  ======================================================================
VDD, VSS   supply     1.62 to 1.98 V
PD[7:0]    analog     photodiode nodes, one n-well photodiode of 20 x 20 um each
VO[7:0]    out        receptor outputs, for a next stage of about 10 fF
TE         in         test enable, active high; low in normal operation
SEL        in         select clock, rising edge, up to 10 MHz; moved only while TSTEP is low
TSTEP      in         test step, 0 to 0.5 V; held at VSS outside test
IREF       in         reference current from the tester, 10 nA into a diode-connected nfet
AOUT       out        buffered selected output into the 10 pF tester load; high impedance
                      while TE is low
=========  =========  ======================================================================

Conditions
----------

The design was simulated over the operating conditions below and nowhere else. No absolute
maximum ratings were characterised. Every device is a 1.8 V device of the kit, so VDD must not
exceed 1.98 V, and no pin may be driven outside the supplies.

=============================  ==================================  ===============================
Condition                      Range                               Simulated at
=============================  ==================================  ===============================
Supply VDD                     1.62 to 1.98 V                      tt 1.8 V, ss_cold 1.62 V,
                                                                   ff_hot 1.98 V
Temperature                    0 to 70 C                           27, 0 and 70 C
Photocurrent per receptor      10 pA to 100 nA at every corner,    step, ac, noise, column benches
                               from 1 pA at typical
IREF (test only)               10 nA                               testmode bench
VO load                        10 fF                               every bench
AOUT load                      10 pF                               testmode and buffer benches
=============================  ==================================  ===============================

Electrical characteristics
--------------------------

The table is the one that ``signoff run signoff/sulith.toml`` wrote for this version
(``build/signoff/sulith/spec/table.md``), over tt, ss_cold and ff_hot. signoff marks every row "on
the schematic" because slowbias, the test port and the logic stay schematics in the column runs;
the core in those runs is extracted, as the rows' own words say. The model row compares the model
with the extracted core, the logic rows come from Icarus on the RTL and on the synthesised netlist,
and the flow rows from the routed test logic in OpenROAD. The last four rows are the project's own
(the uniform 1 pA scene, the shield's bare junction area, the supply at every corner and a check
that the idle bench's split adds up), and the two stretch rows gate nothing.

.. include:: datasheet_table.rst

The supply row is judged at tt, as the specification sets it, and the project's row supply_corners
holds the same limit at every corner. At ff_hot the lvt load units would carry about 0.2 nA each at
zero gate drive, so every amplifier runs at the clamp, near 1 nA, and the column draws 9.5 nA (idle
bench, extracted core). The idle bench prints the split of that figure:

=========  ===========  ==========  ==========  ==========  =========
Corner     Column (nA)  Core (nA)   slowbias    Test port   Logic
=========  ===========  ==========  ==========  ==========  =========
tt         3.12         2.71        0.34        0.023       0.045
ss_cold    2.59         2.20        0.38        0.011       0.011
ff_hot     9.54         8.45        0.39        0.14        0.56
=========  ===========  ==========  ==========  ==========  =========

Typical curves
--------------

Transient gain 5 ms after 20% steps of all eight receptors and of receptor 0 alone, up and down,
against the background (step bench, ``signoff run signoff/sulith.toml``, extracted). The shaded
band is the specification's window.

.. image:: gain_background.png

Response of receptor 0 to a 20% step of all eight receptors at tt, at each background of the step
bench (``make sim``, extracted).

.. image:: response.png

Frequency response of receptor 0 to light modulated on it alone at 10 pA
(``signoff sim signoff/sulith.toml ac --corner CORNER``, extracted). The upper -3 dB corners are
387 to 894 Hz over the corners (bandwidth row of the sign-off table).

.. image:: frequency_response.png

AOUT through the test sequence below, and the first step enlarged
(``signoff sim signoff/sulith.toml testmode --corner CORNER``, schematic test port, extracted core).

.. image:: test_step.png

The model alone on a staircase of backgrounds from 1 pA to 100 nA, each carrying a 5 Hz square wave
of 20% contrast (``make staircase``, model with the parameters of the model bench at tt).

.. image:: staircase.png

``make datasheet`` renders the first, third and fourth plots from the last sign-off run and from
ac and testmode runs at each corner, and the table from the sign-off run.

Layout
------

The core is 35.0 x 324.4 um: the bias block at one end, a dummy row at each end and the eight
receptor cells at a 35 um pitch, with Cf, Ca and Ct drawn from one MIM unit, Mb split into one
unit per receptor cell and a met5 light shield over every junction. ``signoff run signoff/core.toml`` finds zero DRC errors in KLayout and
Magic and an LVS match. ``doc/layout.rst`` describes the drawing.

.. image:: core_layout.png

Production test
---------------

The test measures each receptor's output step when a charge Ct x TSTEP is put onto its VFB node.
The loop holds VFB, so the output moves by -(Ct/Cf) TSTEP whatever the receptor's light or bias.
The photodiodes are dark, and the test legs replace the light with about 100 pA per receptor.

1. Apply VDD, IREF (10 nA), and hold TE, SEL and TSTEP at VSS. Keep the die dark.
2. Raise TE with an edge of 1 us or less. This enables the test legs, bypasses the bias filter,
   powers the buffer and resets the select counter, so receptor 0 is on AOUT.
3. Wait 100 ms, so that every output has come back from the rail through its adaptive element.
4. For each receptor k from 0 to 7:

   - read AOUT (V_before);
   - raise TSTEP from VSS to 0.4 V with an edge of 1 us or less;
   - read AOUT 1 ms after the edge (V_after);
   - lower TSTEP 1.5 ms after the edge, and wait 0.5 ms;
   - pulse SEL high for 50 ns or more to select receptor k + 1, and wait 1 ms.

   After the eighth SEL pulse receptor 0 is selected again. SEL must never move while TSTEP is
   high.
5. Lower TE. The counter resets, every mux switch opens, the buffer powers down and AOUT floats.

The tester's pins must meet these conditions:

==========  ==============================================================================
Pin         Condition
==========  ==============================================================================
TE, SEL     low at most 0.2 V, high at least VDD - 0.3 V
TE          edges of 1 us or less
SEL         high and low for 50 ns or more (10 MHz, the clock of the logic's timing runs), with
            edges no slower than the testmode bench's (1 ns at the source, through 1 kohm and
            2 pF). Edges of 1 us fail at ff_hot, where the counter advances by more than one
            receptor on a pulse (schematic run of test_ctrl alone as synthesised, on the kit's
            transistor-level cells).
IREF        10 nA within 20%, from a source that holds its current between 0 and 0.6 V; the
            pin sits at 0.26 V at ff_hot, 0.33 V at tt and 0.38 V at ss_cold
TSTEP       0 to 0.5 V; the step scales with TSTEP, so its error enters the reading one to one
            and the prediction must use the level actually applied
==========  ==============================================================================

The levels, the IREF tolerance and the TSTEP range were each run with the testmode bench at the
three corners (``make tester``, ``doc/blocks/tester.rst``), and none moved the worst error by more
than 0.3 points. The IREF voltages come from the same bench at nominal conditions.

Each receptor passes when its step V_after - V_before lies within 20% of the prediction
-(Ct/Cf) x 0.4 V = -50.0 mV, that is between -40.0 and -60.0 mV. Ct is one MIM unit and Cf eight
of the same shape, so Ct/Cf is 1/8 at every process corner. The testmode bench (``make datasheet``,
``signoff sim signoff/sulith.toml ac testmode --corner CORNER``, schematic test port, extracted
core) read:

=========  ===================  ==================  ======================
Corner     V_before             Step                Error against 1/8
=========  ===================  ==================  ======================
tt         1.041 to 1.051 V     -46.8 mV            6.3 to 6.4%
ss_cold    1.229 to 1.239 V     -46.3 to -46.4 mV   7.2 to 7.4%
ff_hot     0.717 to 0.736 V     -46.0 to -46.6 mV   6.8 to 7.9%
=========  ===================  ==================  ======================

V_before moves by up to 20 mV from one receptor to the next as the selected output settles, so
only the step is judged. The step is read 1 ms after the edge because the loop in test mode settles
with a time constant near 0.25 ms at ss_cold. The step is Ct/Cf of TSTEP, so a fault in the divider
moves it directly (Cf at half its area would double it). A wrong selection steps the receptor that
is selected, so its reading looks normal and does not show the fault. The test takes about 125 ms.
