Drawn core
==========

The core is the eight receptors and the shared bias block, drawn by ``layout/core.py`` with gdstk
into ``build/gds/core.gds`` (``make layout``). slowbias, testbias, mux8, the buffer and the logic stay
schematic cells at the column level, and VNS is a port of the core. The column is 35.0 um wide and
324.4 um tall, and a met5 light shield covers all of it.

.. image:: core_layout.png

The picture is made from the GDS by ``make layout-png`` and shows the column lying down, with the
bias block on the right and the rails along the top. The met5 shield's bands are drawn as dark
outlines.

Floorplan
---------

From the bottom of the column up, we place the bias cell (28.4 um), a dummy row (8.0 um), the eight
receptor cells at a pitch of 35.0 um and a second dummy row. The receptor cell is drawn once and
placed eight times.

- Seven straight met2 rails run the full height of the column over the devices. Local wiring uses
  li and met1 across the rails and met2 for the few vertical runs inside a cell.
- Each receptor cell holds one Mb unit (one of ``xmb1`` to ``xmb8``) in its VDD well, so every Mp
  mirrors the mean of the eight units.
- Ct, Cf and Ca are drawn from one 2.5 um square MIM unit on met3 and met4 over the devices: Ct is
  one unit, Cf eight and Ca 80.
- Mad, its replica and Mw sit in one well on VO. The filter pair, its replica and the bypass sit in
  one well on VS. Mp, the cascode, Ml and Mb share the receptor's VDD well, and the clamp replica and
  the test inverter's pfet share the bias cell's.
- Each dummy row holds three nfets, five Mp units and eighteen MIM units of the receptor's unit in
  the grid's nine columns, with every terminal on its supply. LVS drops them as shorted devices.

Rails and ports:

============  ==============  ============================================
Net           Where           Notes
============  ==============  ============================================
VSS           met2, x = 28.9  0.8 um wide, also the Ca plates and the taps
VS            met2, x = 30.0  internal, not a port
VB            met2, x = 30.8  internal, not a port
VC            met2, x = 31.6  internal, not a port
VNS           met2, x = 32.4  port
VDD           met2, x = 33.3  0.8 um wide
TE            met2, x = 34.3  port
VO0 to VO7    met1, x = 0     1.25 um above the bottom of receptor cell i
PD0 to PD7    met1, x = 0     3.935 um above the bottom of receptor cell i
CTB0 to CTB7  met3, x = 0     29.83 um above the bottom of receptor cell i
============  ==============  ============================================

TE is the outermost rail and has VDD as its only neighbour. In the benches TE is held low through
1 kOhm and 2 pF, and any coupling from it to a bias net that moves after a light step made the
transient collapse to nanosecond steps (see the design-failure notes). For the same reason the VS
strap of Mb's strip ends short of the VNS rail and never passes under TE.

Receptor cell
-------------

From the bottom of the cell up, the devices are the substrate tap, the nfet row (Cm as two fingers,
Mfb, Mn and Mas, with their gate pads on the PD bus), the well on VO with the adaptive element, and
the VDD well. In the VDD well the two Mp strips share an XQ bus between them and have their XP
contacts below the lower strip and above the upper one. Above them come the cascode and Ml in one
row, the well tap, and the strip that holds this cell's Mb unit. The gate hold capacitor (two nfet
fingers of W=2, L=8 um from GAD to VSS) sits above the VDD well under the MIM grid, and GAD reaches
it on a met2 run at the x of Mas's drain.

The MIM grid fills the cell above the devices. Every top plate is on VFB.

- Cf is a column of eight units at x = 2.25 um on a plate of its own, which carries VO and takes VO
  from the met2 spine through a tab at its fourth unit. The VFB spine reaches the lowest top plate
  through an island of met3 left of the column.
- Ct sits above Cf on its own plate, which runs out to the CTB pin. A met4 bus above Cf joins the
  top plate of Cf's last unit to Ct and to the first Ca unit.
- Ca is a block of eight columns and ten rows at 3.34 um pitch from x = 6.25 um on one VSS plate.
  Each top plate has exactly one
  met4 link, to the unit it was reached from in a breadth-first walk from the unit that the bus
  reaches, so a unit that loses its link shows up in LVS.
- Units on one plate are 0.84 um apart (capm.2a). Between plates the units are 1.5 um apart and the
  plates overhang their capm by 0.15 um, which keeps Magic's 1.34 um between a capm and unrelated met3.
- 80 Ca units are what fit the cell, so 1/beta is (8 + 80 + 1)/8 = 11.1 before parasitics, against
  12.1 with the former 7 um units. Because every capacitor is made of the same unit, Ct/Cf is 1/8 and
  Ca/Cf 80/8 at every dw.

With the bottom plate on VO, no VO wiring runs beside a VFB plate. Magic extracts 8.18 fF between
VO and VFB. Eight units of the column drawn and extracted alone carry 6.6 fF between their plates,
which is the units' own term, so the wiring adds 1.6 fF, 1.6% of Cf. A lone unit carries 0.64 fF,
so Ct's own term is 4.9% of its 12.5 fF against 6.6% for Cf, and Ct/Cf as extracted is about 1.8%
below 1/8. Beside Ca, VFB sees 153.2 fF of wiring and shield to VSS and 0.57 fF to VDD.

Light shield
------------

The core lies under the light it senses, and at office light a bare junction collects about 25 fA
per um2, against Mad's 70 fA. Met5 therefore covers the whole core, 35 um wide, with no opening over
any device. It is tied to VDD over the bias cell, which holds VB, VS, the filter and Cb, and to VSS
over the dummy rows and the receptor cells:

==============  ======  ==================================  =============================================
Cell            Net     Band (y in the cell, um)            Tie
==============  ======  ==================================  =============================================
Bias cell       VDD     0 to 26.8                           via4 on Cb's VDD strap at the VDD rail
Dummy row       VSS     0 to 8.0                            via4 on the dummy units' top plates, beside the last one
Receptor cell   VSS     0 to 35.0                           via3 and via4 on a met3 bridge from the Ca plate to the next cell's plate
==============  ======  ==================================  =============================================

The receptor bands and the dummy rows form one VSS piece. The only gap is 1.6 um (met5.2), between
the bias cell and the lower dummy row, in the bias cell's top margin, 1.6 um above its VDD well,
where no diffusion, tap or well is drawn. The ties' met3 keeps 1.34 um from every capm that is not
on its own plate.

Over the receptor cells the shield stays on VSS although it covers the VDD well with the mirror's
Mp units. The Ca plate on met3 lies between met5 and the VB rail, the VS rail and the Mp gates, so
the shield's net does not reach VB there. A first drawing put a VDD band over each VDD well, and it
only coupled the four rows of Ca top plates above the well (VFB) to VDD, 29.2 fF (see the
design-failure notes). VB and VS kept their capacitances within 0.2 fF when the band went to VSS.

Magic extracts these wiring and shield capacitances of receptor 3 and of VB, from this drawing and
from a scratch copy without the shield (``signoff extract signoff/core.toml core``):

==========  ================  ==============  ============================================
Node        Without (fF)      With (fF)       Largest parts with the shield
==========  ================  ==============  ============================================
VO          33.6              34.8            16.1 to VSS, 8.18 to VFB, 1.29 to VDD
VFB         95.2              165.2           153.2 to VSS, 8.18 to VO, 0.57 to VDD
VB          307.2             309.2           113.6 to VDD, 66.7 to VSS, 33.0 to VC, 28.8 to VS
==========  ================  ==============  ============================================

The shield adds about 2 fF to VB, well under 2.5% of Cb. VB as a whole sees 195.6 fF to nets other
than VDD (66.7 fF to VSS, 33.0 fF to VC, 28.8 fF to VS and 52.9 fF to the receptors' XP and XQ),
14% of Cb, which comes from the rails beside VB and from the Ca plates above it. VFB's added capacitance to VSS counts in
1/beta, which is about 11.8 with the extracted parasitics.

Bare junction
-------------

``layout/bare.py`` reads the GDS that ``make layout`` writes and sums the diffusion, tap and n-well
area that no met5 covers. The layout script tags each of these shapes with its net (a GDS property),
so the area is also split by net; PD is left out, and a shape drawn without a tag counts under
``untagged``. A missing or unreadable GDS, no met5, or no shapes on one of the three layers is an
error. The command bench ``shield`` in ``signoff/sulith.toml`` prints the figures, and the row
``bare_junction`` holds the total at 0 um2. ``signoff sim signoff/sulith.toml shield --corner tt``
read 0 um2 of 7681 um2 of junction, on every layer and every net. Without a shield, 18.4 um2 of each
VO well, the p+ on VFB and Mad's inner nodes were bare.

Mirror surroundings
-------------------

The three mirror strips of each receptor cell are alike: seven gates of W=2, L=4 um on one
diffusion 30.32 um long from x = 1.8 um, with 0.29 um contacted diffusions between the gates. The
end gates are dummies with their gate on VDD, tied through a small well tap at each end of the Mp
strips. An end dummy shares its inner diffusion with the unit beside it and has a second diffusion
of the same net, so LVS keeps it as a device, and the receptor's schematic names it (``xmpd1`` to
``xmpd4``). The Mb strip has Mb in the middle, three dummies on VDD diffusions to its left and
three on VS diffusions to its right (``xmbd1`` to ``xmbd6``); LVS drops the three with every
terminal on VDD.

==========  ========  =================  =================
Strip       Gate      Left neighbour     Right neighbour
==========  ========  =================  =================
Lower Mp    1         end dummy (XP)     Mp
Lower Mp    2 to 4    Mp                 Mp
Lower Mp    5         Mp                 end dummy (XQ)
Upper Mp    1         end dummy (XP)     Mp
Upper Mp    2 to 4    Mp                 Mp
Upper Mp    5         Mp                 end dummy (XQ)
Mb          3         dummy (VDD)        dummy (VS)
==========  ========  =================  =================

Every neighbour is an L=4 um gate at the same 4.29 um pitch. The lower Mp strip and the Mb strip
each have one long side 0.18 um from the well edge, while the upper Mp strip lies inside the well.

Fingers
-------

These devices are drawn as several fingers side by side on one strip:

=============================  =============  =======  ========
Device                         Finger W (um)  L (um)   Fingers
=============================  =============  =======  ========
Cm (xmcm1, xmcm2)              2              0.5      2
Gate hold (xmcg1, xmcg2)       2              8        2
Floor sinks (xmfloor1-8)       4              0.5      8, two a unit
=============================  =============  =======  ========

The schematics name each finger as its own instance, with the diffusion between two fingers split
between them as Magic extracts it. Mi is one W=16 um finger. Mp, Ml, Mb, the mirror dummies, the
clamp replica and the series stacks are drawn as separate units on shared strips, one instance each,
with their shared diffusions split the same way.

Bias cell
---------

From the bottom of the cell up, the bias cell holds the substrate tap, the nfet row (the test
inverter's nfet, the four floor sinks as eight fingers with their gates joined in poly above the
strip, and Mi as one W=16 um finger lying along the row), the Ib0 sink, the well on VS with the bias
filter, and the VDD well with the clamp replica and the test inverter's pfet. Cb lies over the
devices on met3 and met4. Mi lies along the row because its finger is wider than the row is high,
and fingers narrow enough to stand in it fall in another model bin.

The filter pair's two L=18 um gates do not fit the cell in one strip, so xmf1 and xmf2 sit one to a
strip on two strips under one shared poly column, which carries the GF pad above the upper strip.
The strips are:

=====  ==========================================
Strip  Left to right
=====  ==========================================
Upper  GF, xmfr, VS, xmf2, MIDF
Lower  VS, xmtb, VB, xmf1, MIDF
=====  ==========================================

- MIDF is contacted at the right end of both strips and joined in li between them.
- VB stays one p+ diffusion between xmtb and xmf1, and runs on met1 to its rail.
- The two VS diffusions are joined on met1 and run to the VS rail, and the well tap above the strips
  ties the well to VS.
- The bypass gate has its pad below the lower strip, where TEB arrives from the inverter.

Series stacks
-------------

Mad's 72 um of gate do not fit the 35 um cell in one strip, so it is six L=12 um devices, two to a
strip on three strips under two shared poly columns. The strips turn at alternate ends, so only M2
and M4 are contacted inner nodes, joined in li. VO and VFB are each shared between two gates: VO with
the replica, VFB with Mw. The inner nodes of the Ib0 sink and of the clamp replica are uncontacted
0.3 um diffusions, and the bias filter's MIDF is two contacted strip ends like M2 and M4. Read back from the extracted netlist (``signoff extract
signoff/core.toml core``), the diffusion perimeter on each node, gate edges included, is:

=====================  =========  =============================================
Node                   pd (um)    Diffusion
=====================  =========  =============================================
VFB                    1.42       p+ in the well on VO, shared by xmad6 and xmw1
M1, MID, M5            1.44 each  p+, uncontacted, inside a strip
M2, M4                 2.84 each  p+, two contacted strip ends
VB                     1.42       p+ in the well on VS, shared by xmf1 and xmtb
MIDF                   2.84       p+ in the well on VS, two contacted strip ends
PD                     2.26       n+, the Mfb source
=====================  =========  =============================================

Without the gate edges the p+ sidewall is 0.58 um on VFB and on VB, 0.6 um on each uncontacted node
and 2.0 um on M2, M4 and MIDF. MIDF's area is 0.122 um2 on each side, and each side reads pd=1.42 um
in the extracted netlist. The two contacted nodes cost the adaptive element some time constant at
ff_hot. The slow-element block run on the schematic (``tools/blockrun.py`` on
``benches/blocks/slow_elements.tpl``, gmin 1e-16) reads tau_a of 105 ms rising and 25.7 ms falling at
tt, and 39.2 ms and 12.3 ms at ff_hot, against 41.1 ms and 13.5 ms with four L=18 um devices in one
strip.

Parameters
----------

Every size and count at the top of ``layout/core.py`` is copied from ``spice/receptor.sp`` and
``spice/bias.sp`` and must follow them. The drawing derives its positions from them, but a few
assumptions hold only for the present netlists: Mad is six devices at two per strip, Mp is two equal
strips of five units between end dummies, Ca fills its block, the Mfloor units are drawn as two
fingers each and Mi as one finger along the row, the clamp replica runs three units to a strip, and
the filter pair is one device to a strip. The script stops with a message when a change breaks one
of these.

Results
-------

All figures come from the extracted layout unless noted. The run ``signoff run signoff/core.toml``
passed with zero DRC errors in both decks, an LVS match and the planted fault ``ca_unit_open``
caught by LVS. The row ``core_gain`` reads the eight outputs of the core_step bench:

=========  ======  ===============
Corner     ibg     Gain (V/e-fold)
=========  ======  ===============
tt         10 pA   0.342 to 0.343
tt         100 nA  0.487
ss_cold    10 pA   0.311
ss_cold    100 nA  0.458
ff_hot     10 pA   0.368
ff_hot     100 nA  0.497
=========  ======  ===============

The gain is a few percent lower than with the former 7 um units, mostly because 1/beta fell from
12.1 to 11.1 before parasitics.

Column on the extracted core
----------------------------

With the core's layout listed in ``signoff/sulith.toml``, every column bench simulates this
extracted core. From ``signoff run signoff/sulith.toml`` (other blocks as schematics):

=========  =====================  ==================  ===================  ======================
Corner     step: gain (V/e-fold)  step: overshoot     ac: -3 dB at 10 pA   testmode: step error
=========  =====================  ==================  ===================  ======================
tt         0.330 to 0.523         at most 2.5%        447 Hz               6.3 to 6.4%
ss_cold    0.300 to 0.499         at most 2.4%        387 Hz               7.2 to 7.4%
ff_hot     0.293 to 0.526         at most 9.8%        894 Hz               6.8 to 7.9%
=========  =====================  ==================  ===================  ======================

- The step bench includes the falling-first steps, and the test step is judged against 1/8 and read
  1 ms after the TSTEP edge.
- The stretch row overshoot_bright reads at most 7.1% at 100 nA (ff_hot).
- The idle bench reads 3.12, 2.59 and 9.54 nA, the ramp bench at most 3.2 mV and the noise bench
  1.42 to 1.46 times the shot noise over the three corners.
- The model bench reads 7.5, 9.2 and 6.5% at tt, ss_cold and ff_hot (the model notes).
- The tester's TE pin (1 kOhm and 2 pF) stalled the transient after a light step while abstol was
  1e-16 A; TE is therefore the outermost rail, and abstol is 1e-15 A (see the design-failure notes).

Checks
------

``layout/devtest.toml`` checks the drawing functions on one of each device and one MIM unit
(``python3 layout/core.py --test``, then ``signoff run layout/devtest.toml --only drc,lvs``). It stays
outside ``signoff/`` and CI. Not run on the layout: antenna and density rules (signoff runs neither
on this cell), and the block runs in ``doc/blocks.rst``, which stay on the schematic.

Planted fault ``ca_unit_open``: the last unit of Ca in link order, a leaf of the tree, keeps its
capacitor but loses the met4 link of its top plate, so in every receptor cell that unit hangs
unconnected. LVS against the core's schematic catches it.

Planted fault ``cf_halved``: four of Cf's eight units lose their capm in the receptor cell and their
instances in the schematic. Their met4 plates stay, because they carry VFB up the column to Ct and
Ca, so DRC and LVS stay clean and the column's row ``transient_gain`` must catch it. On a patched
copy the step bench at tt (``signoff sim``, extracted core) read 0.59 to 0.87 V/e-fold, with 15 of
the row's 20 points above 0.6.

Planted fault ``filter_shorted``: the bypass pfet ``xmtb`` has its gate on VSS in place of TEB, in
``spice/bias.sp`` and in the bias cell, where its pad is joined in met1 to the Ib0 sink's VSS contact.
The bypass is then always on and VB sits on VS. DRC and LVS stay clean, so the column's step bench
must catch it through the row ``transient_gain``. With the former 7 um MIM units, before the shield,
the extracted core's uniform step read:

=========  ======  =====================  =====================
Corner     ibg     Clean (V/e-fold)       Faulted (V/e-fold)
=========  ======  =====================  =====================
tt         100 pA  0.366 to 0.372         0.728 to 0.734
ff_hot     1 nA    0.382 to 0.410         0.705 to 0.769
ss_cold    100 pA  0.337 to 0.341         0.544 to 0.548
=========  ======  =====================  =====================

Only the first two points exceed 0.6, and no other point of the row's fifteen does. The core's own
``core_gain`` row stays met with the fault (0.403 to 0.533 V/e-fold, against 0.328 to 0.531). On
this drawing a patched copy's step bench at tt read up to 0.710 V/e-fold at 100 pA, with 2 of the
row's 20 points above 0.6.
