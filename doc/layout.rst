Drawn core
==========

The core is the eight receptors and the shared bias block, drawn by ``layout/core.py`` with gdstk
into ``build/gds/core.gds`` (``make layout``). slowbias, testbias, mux8, the buffer and the logic stay
schematic cells at the column level, and VNS is a port of the core. The column is 35.0 um wide and
326.4 um tall.

.. image:: core_layout.png

The picture is made from the GDS by ``make layout-png`` and shows the column lying down, with the
bias block on the right and the rails along the top.

Floorplan
---------

From the bottom of the column up, we place the bias cell (28.4 um), a dummy row (9.0 um), the eight
receptor cells at a pitch of 35.0 um and a second dummy row. The receptor cell is drawn once and
placed eight times.

- Seven straight met2 rails run the full height of the column over the devices. Local wiring uses
  li and met1 across the rails and met2 for the few vertical runs inside a cell.
- Each receptor cell holds one Mb unit (one of ``xmb1`` to ``xmb8``) beside Ml in its VDD well, so
  every Mp mirrors the mean of the eight units.
- Cf, Ct and the eleven Ca units sit on met3 and met4 over the devices, in a 4 x 4 grid of 7 um
  spots at 8.5 um pitch.
- Mad, its replica and Mw sit in one well on VO. The filter pair, its replica and the bypass sit in
  one well on VS. Mp, the cascode, Ml and Mb share the receptor's VDD well, and the clamp replica and
  the test inverter's pfet share the bias cell's.
- Each dummy row holds three nfets, five Mp units and three MIM units of the grid's shape, with every
  terminal on its supply. LVS drops them as shorted devices.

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
CTB0 to CTB7  met3, x = 0     30.25 um above the bottom of receptor cell i
============  ==============  ============================================

TE is the outermost rail and has VDD as its only neighbour. In the benches TE is held low through
1 kOhm and 2 pF, and any coupling from it to a bias net that moves after a light step made the
transient collapse to nanosecond steps (see the design-failure notes). For the same reason Mb's VS
drain faces the VS rail, so its strap does not pass under TE.

Receptor cell
-------------

From the bottom of the cell up, the devices are the substrate tap, the nfet row (Cm as two fingers,
Mfb, Mn and Mas, with their gate pads on the PD bus), the well on VO with the adaptive element, and
the VDD well. In the VDD well the two Mp strips of five units each share an XQ bus between them and
have their XP contacts below the lower strip and above the upper one. The cascode sits at the left
end of the upper strip, and Ml, Mb and the well tap form the top row.

The MIM grid fills the cell above the devices:

======  =======  =======  =======  =======
Row     Col. 0   Col. 1   Col. 2   Col. 3
======  =======  =======  =======  =======
3       Ct       Ca       Ca       empty
2       hub      Ca       Ca       Ca
1       Cf       Ca       Ca       Ca
0       empty    Ca       Ca       Ca
======  =======  =======  =======  =======

- Cf has its own plate on VFB, with a tab into the hub spot above it. The hub carries the VFB via
  stack from the met2 spine up to the met4 bus, and VO reaches Cf's top plate through an island of
  met3 in the same spot.
- Ct is a 2.5 um square in the middle of its spot, and its plate runs out to the CTB pin.
- The Ca units share one VSS plate. Each top plate has exactly one met4 link, to the bus or to a
  neighbour nearer the bus, so a unit that loses its link shows up in LVS.
- Plates around Cf and Ct overhang their capm by 0.15 um, so that the 1.5 um gap keeps Magic's
  1.34 um between a capm and unrelated met3.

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
strips, the grid holds Cf, Ct and eleven Ca units, the Mfloor units are drawn as two fingers each and
Mi as one finger along the row, the clamp replica runs three units to a strip, and the filter pair
is one device to a strip. The script stops with a message when a change breaks one of these.

Results
-------

All figures come from the extracted layout unless noted. The run ``signoff run signoff/core.toml``
(about 15 s on this machine), with the filter pair on two strips, passed with zero DRC errors in both decks, an LVS match and the planted fault
``ca_unit_open`` caught by LVS. The row ``core_gain`` reads the eight outputs of the core_step bench:

=========  ======  ===============  =============
Corner     ibg     Gain (V/e-fold)  Overshoot (%)
=========  ======  ===============  =============
tt         10 pA   0.358            2.8
tt         100 nA  0.520            0.66
ss_cold    10 pA   0.329            0.70
ss_cold    100 nA  0.495            0.04
ff_hot     10 pA   0.378            2.5
ff_hot     100 nA  0.531            0.45
=========  ======  ===============  =============

The same bench on the schematic (``signoff sim signoff/core.toml core_step --corner tt
--schematic``) reads 0.364 at 10 pA and 0.520 at 100 nA.

Magic extracts 7.2 fF between VO and VFB beside Cf's 102 fF. A lone 7 um unit extracted alone
already carries 4.5 fF between its plates, which every unit of Cf, Ca and Ct carries in proportion
to its area, so the ratios hold. The other 2.7 fF come from the wiring, which is 2.7% of Cf against
the 2% that the architecture budgets. VFB also sees 67 fF to VSS, 49 fF of it from the Ca units' own
term.

Column on the extracted core
----------------------------

With the core's layout listed in ``signoff/sulith.toml``, every column bench simulates this
extracted core, and ``signoff run signoff/sulith.toml`` meets every binding row at the three corners
in about 160 s (the README's table). Beside the schematic, the extracted core reads:

- ac: the -3 dB corner at 10 pA is 474 to 1289 Hz, against 637 to 1296 Hz on the schematic (``signoff sim ... --schematic``). With the
  core's coupling capacitors removed from a scratch copy of the deck, tt reads 815 Hz instead of
  616 Hz, and the 0.57 fF that Magic finds between PD and VO, beside Cm's 0.5 to 1 fF, alone costs 7%.
- testmode: the step error is 5.7 to 15.6%, against 4.3 to 8.5% on the schematic (``signoff sim
  ... --schematic``). The difference is
  mostly the wiring between VO and VFB, which Cf counts and Ct does not.
- The tester's TE pin (1 kOhm and 2 pF) stalled the transient after a light step while abstol was
  1e-16 A; TE is therefore the outermost rail, and abstol is 1e-15 A (see the design-failure notes).

Checks
------

``layout/devtest.toml`` checks the drawing functions on one of each device and one MIM unit
(``python3 layout/core.py --test``, then ``signoff run layout/devtest.toml --only drc,lvs``). It stays
outside ``signoff/`` and CI. Not run on the layout: antenna and density rules (signoff runs neither
on this cell), and the block runs in ``doc/blocks.rst``, which stay on the schematic.

Planted fault ``ca_unit_open``: the last unit of Ca keeps its capacitor but loses the met4 link of
its top plate, so in every receptor cell that unit hangs unconnected. LVS against the core's
schematic must catch it.

Planted fault ``filter_shorted``: the bypass pfet ``xmtb`` has its gate on VSS in place of TEB, in
``spice/bias.sp`` and in the bias cell, where its pad is joined in met1 to the Ib0 sink's VSS contact.
The bypass is then always on and VB sits on VS. DRC and LVS stay clean, so the column's step bench
must catch it through the row ``transient_gain``. On the extracted core the uniform step reads:

=========  ======  =====================  =====================
Corner     ibg     Clean (V/e-fold)       Faulted (V/e-fold)
=========  ======  =====================  =====================
tt         100 pA  0.366 to 0.372         0.728 to 0.734
ff_hot     1 nA    0.382 to 0.410         0.705 to 0.769
ss_cold    100 pA  0.337 to 0.341         0.544 to 0.548
=========  ======  =====================  =====================

Only the first two points exceed 0.6, and no other point of the row's fifteen does. The core's own
``core_gain`` row stays met with the fault (0.403 to 0.533 V/e-fold, against 0.328 to 0.531).
