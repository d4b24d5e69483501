Drawn core
==========

The core is the eight receptors and the shared bias block, drawn by ``layout/core.py`` with gdstk
into ``build/gds/core.gds`` (``make layout``). slowbias, testbias, mux8, the buffer and the logic stay
schematic cells at the column level, and VNS is a port of the core. The column is 35.0 um wide and
206.0 um tall.

.. image:: core_layout.png

The picture is made from the GDS by ``make layout-png`` and shows the column lying down, with the
bias block on the right and the rails along the top.

Floorplan
---------

From the bottom of the column up, we place the bias cell (24.4 um), a dummy row (7.6 um), the eight
receptor cells at a pitch of 20.8 um and a second dummy row. The receptor cell is drawn once and
placed eight times.

- Seven straight met2 rails run the full height of the column over the devices. Local wiring uses
  li and met1 across the rails and met2 for the few vertical runs inside a cell.
- Each receptor cell holds one Mb unit (one of ``xmb1`` to ``xmb8``) beside Ml in its VDD well, so
  every Mp mirrors the mean of the eight units.
- Ca, Cf and Ct are cap_mim_m3_1 over the devices. Ca is drawn as ``CA_UNITS`` squares of side
  ``CA_SIDE`` on one VSS plate, and every unit has its own met4 link to the VFB bus or to its left
  neighbour, so a unit that loses its link shows up in LVS. Cf is one square of ``CF_SIDE``, and Ct a
  square of ``CT_SIDE``.
- Mad and its replica sit in one well on VO. With ``MAD_VFB_WELL = "VFB"`` the strip of xmad4 and
  xmw1 moves into its own well on VFB, 1.3 um higher. The filter pair, its replica and the bypass sit
  in one well on ``FILTER_WELL`` (VDD or VS). Mp, Ml and Mb share
  the receptor's VDD well, and the clamp replica and the test inverter's pfet share the bias cell's.
- Each dummy row holds three nfets and six Mp units with every terminal on its supply, and four
  MIM units of Cf's shape with both plates on VSS. LVS drops them as shorted devices.

Rails and ports:

============  ==============  ============================================
Net           Where           Notes
============  ==============  ============================================
VSS           met2, x = 28.9  0.8 um wide, also the Ca plates and the taps
VS            met2, x = 30.0  internal, not a port
VB            met2, x = 30.8  internal, not a port
VC            met2, x = 31.6  internal, not a port
VNS           met2, x = 32.4  port
TE            met2, x = 33.2  port
VDD           met2, x = 34.2  0.8 um wide
VO0 to VO7    met1, x = 0     1.25 um above the bottom of receptor cell i
PD0 to PD7    met1, x = 0     3.935 um above the bottom of receptor cell i
CTB0 to CTB7  met3, x = 0     9.0 um above the bottom of receptor cell i
============  ==============  ============================================

Series stacks
-------------

Mad's four L=18 um halves do not fit two to a strip inside 35 um (36.9 um with their end contacts),
so each half has its own strip under one shared poly gate, and the inner nodes M1, MID and M3 are
contacted diffusions joined by li at alternate ends. That is the junction count the receptor's
netlist already assumes. The bias filter's MIDF and the uncontacted nodes of the Ib0 sink and of the
clamp replica are 0.3 um long. Read back from the extracted netlist (``signoff extract
signoff/core.toml core``), the p+ perimeter on each node is:

=========================  ============  ==================================
Node                       Perimeter     Devices
=========================  ============  ==================================
VFB, in the well on VO     1.42 um       xmad4 and xmw1 share one diffusion
M1, MID, M3 of Mad         2 x 1.42 um   each
VB, in the well on VDD     1.42 um       xmf1 and xmtb share one diffusion
MIDF                       1.44 um       uncontacted, 0.72 um on each device
PD (n+)                    2.26 um       xmfb source
=========================  ============  ==================================

Parameters
----------

Every size and count at the top of ``layout/core.py`` is copied from ``spice/receptor.sp`` and
``spice/bias.sp`` and must follow them. The drawing derives its positions from them, but a few
assumptions hold only for the present netlists: Mad is exactly four series halves at one per strip,
Cf is one unit, the Mfloor units are drawn as two fingers each and Mi as eight, and the clamp replica
runs three units to a strip. The script stops with a message when a change breaks one of these.
Both well options (the VFB-end strip on VFB, the filter well on VS) pass DRC and LVS against a scratch
copy of the netlists with those bulks changed. The Ca units are laid out in as many columns as fit the cell width (three
for 5 um units), and the cell grows in height to hold them.

Results
-------

All figures come from the extracted layout unless noted, in the run ``signoff run
signoff/core.toml`` (13 s on this machine), which passed with zero DRC errors in both decks, an LVS
match and the planted fault ``ca_unit_open`` caught by LVS. The row ``core_gain`` reads the eight
outputs of the core_step bench:

=========  ===============  =================  ===================
Corner     ibg              Gain (V/e-fold)    Overshoot (%)
=========  ===============  =================  ===================
tt         10 pA            0.290              1.4
tt         100 nA           0.484              1.3
ss_cold    10 pA            0.266              0.7
ss_cold    100 nA           0.454              0.06
ff_hot     10 pA            0.302              0.26
ff_hot     100 nA           0.495              0.10
=========  ===============  =================  ===================

The same bench on the schematic without wire loads (``signoff sim signoff/core.toml core_step
--corner tt --schematic``) reads 0.324 at 10 pA and 0.495 at 100 nA. The extracted gain at 10 pA is
lower by 10%, mostly because Magic extracts 5.5 fF between VO and VFB beside Cf's 53 fF. A lone
5 x 5 um MIM in the device test cell already carries 2.4 fF of fringe between its plates, and the
rest comes from the VO well and wiring under VFB. That is 10% of Cf against the 2% that the
architecture budgets, so Cf must either count it or be shielded from it. VFB also sees 36 fF to VSS
(5% of Ca). One Cm finger carries 4.34 um2 and 29.2 um of n+ on VO in the extracted netlist, which
is more than the drawn n+ on VO, so Magic seems to add the n+ taps of the VO well to it.

Checks
------

``layout/devtest.toml`` checks the drawing functions on one of each device and one MIM unit
(``python3 layout/core.py --test``, then ``signoff run layout/devtest.toml --only drc,lvs``). It stays
outside ``signoff/`` and CI. Not run on the layout yet: antenna and density rules (signoff runs
neither on this cell), mismatch, and any bench of the column on the extracted core.
