#!/usr/bin/env python3
"""Layout of the Sulith core: eight receptor cells at one pitch and the shared bias block."""

import argparse
import math
from pathlib import Path

import gdstk

# RECEPTOR SIZES (spice/receptor.sp)
MFB = (0.84, 1.0)            # w, l
MN = (0.5, 16.0)
MCM = (4.0, 0.5)             # Cm, an nfet with drain and source on VO
MP = (2.0, 4.0)              # lvt unit, shared with Mb
MP_UNITS = 10                # two strips of five
MPC = (2.0, 0.5)             # cascode
ML = (2.0, 8.0)
ML_UNITS = 3
MAD = (0.42, 12.0)
MAD_UNITS = 6                # in series, two to a strip, three strips
MAR = (0.42, 2.0)
MAS = (0.42, 8.0)
MW = (0.42, 1.0)
MIM_SIDE = 7.0               # Cf and every Ca unit
CA_UNITS = 11
CT_SIDE = 2.5
MIM_PITCH = 8.5              # 4 x 4 grid in the receptor cell

# BIAS SIZES (spice/bias.sp)
MB_UNITS = 8                 # one in each receptor cell
MFLOOR = (8.0, 0.5)
MFLOOR_UNITS = 4
MF = (0.42, 18.0)
MFR = (0.42, 3.0)
MFS = (0.42, 8.0)
MFS_UNITS = 3
MTB = (0.42, 2.0)
MTI = (0.42, 0.5)
MTP = (0.42, 0.5)
FILTER_WELL = "VS"           # well of the filter pair, its replica and the bypass
MC = (2.0, 8.0)
MC_UNITS = 8
MI = (16.0, 0.15)             # one finger along the nfet row
CB_SIDE = 26.0

RECEPTORS = 8

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# RULES (um)
GRID = 0.005
SD = 0.29                    # contacted diffusion beside a gate
GAP = 0.30                   # uncontacted diffusion between series gates
ENDCAP = 0.13
CONT = 0.17
CONT_PITCH = 0.34
IMPLANT = 0.125
LVT_ENCLOSURE = 0.18
WELL_ENCLOSURE = 0.18
WELL_SPACING = 1.27
NDIFF_TO_WELL = 0.34
CAPM_BOTTOM = 0.2            # met3 around a capm, as the kit's generator draws it
GRID_PLATE = 0.15            # met3 around a capm in the receptor grid, so a 1.5 um gap keeps capm.11
CAPM_CLEAR = 1.6             # capm to unrelated met3, over the 1.34 of capm.11
VIA3_PITCH = 1.2


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """A gdstk cell with the few shapes this core needs."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, cx, cy, width, height):
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def hwire(self, layer, x0, x1, y, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    def place(self, other, x, y):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y))))

    # CONTACTS AND VIAS
    def via(self, x, y, low, high):
        """Stack of cuts at (x, y) from layer low up to layer high, with their landing pads."""
        order = [LI, MET1, MET2, MET3, MET4]
        for layer in order[order.index(low):order.index(high)]:
            if layer == LI:
                self.box(LI, x, y, 0.33, 0.33)
                self.box(MCON, x, y, 0.17, 0.17)
                self.box(MET1, x, y, 0.29, 0.29)
            elif layer == MET1:
                self.box(MET1, x, y, 0.32, 0.32)
                self.box(VIA1, x, y, 0.15, 0.15)
                self.box(MET2, x, y, 0.32, 0.32)
            elif layer == MET2:
                self.box(MET2, x, y, 0.37, 0.37)
                self.box(VIA2, x, y, 0.2, 0.2)
                self.box(MET3, x, y, 0.5, 0.5)
            elif layer == MET3:
                self.box(MET3, x, y, 0.5, 0.5)
                self.box(VIA3, x, y, 0.2, 0.2)
                self.box(MET4, x, y, 0.5, 0.5)

    def licons(self, cx, y0, y1):
        """A column of diffusion contacts between y0 and y1, with li over them; returns its span."""
        count = max(1, int((y1 - y0 - 0.29) / CONT_PITCH + 1e-6) + 1)
        span = (count - 1) * CONT_PITCH
        first = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.box(LICON, cx, first + index * CONT_PITCH, CONT, CONT)
        low, high = first - CONT / 2 - 0.08, first + span + CONT / 2 + 0.08
        self.rect(LI, cx - CONT / 2, low, cx + CONT / 2, high)
        return low, high

    # TRANSISTORS
    def strip(self, x, y, width, items, kind):
        """Gates in series on one diffusion strip.

        items alternate diffusions and gates: a diffusion is "c" (contacted) or "u" (short, no
        contact), a gate is (length, pad) or (length, pad, shift) with pad "top", "bottom" or None.
        Returns the contact x of each diffusion (None if uncontacted) and, for each gate, its pad's
        centre x and y.
        """
        cursor = x
        diffusions, gates = [], []
        for item in items:
            if isinstance(item, str):
                length = SD if item == "c" else GAP
                diffusions.append((cursor + length / 2) if item == "c" else None)
                cursor += length
            else:
                length, pad, shift = (item + (0.0,))[:3]
                gates.append((cursor, cursor + length, pad, shift))
                cursor += length
        self.rect(DIFF, x, y, cursor, y + width)
        implant = NSDM if kind == "n" else PSDM
        self.rect(implant, x - IMPLANT, y - IMPLANT, cursor + IMPLANT, y + width + IMPLANT)
        if kind == "plvt":
            self.rect(LVTN, x - LVT_ENCLOSURE, y - LVT_ENCLOSURE, cursor + LVT_ENCLOSURE,
                      y + width + LVT_ENCLOSURE)
        for cx in diffusions:
            if cx is not None:
                self.licons(cx, y, y + width)
        pads = []
        for g0, g1, pad, shift in gates:
            self.rect(POLY, g0, y - ENDCAP, g1, y + width + ENDCAP)
            cx = (g0 + g1) / 2 + shift
            pad_y = None
            if pad:
                sign = 1 if pad == "top" else -1
                edge = y + width if pad == "top" else y
                pad_y = edge + sign * (0.25 + CONT / 2)
                half = max((g1 - g0) / 2, 0.165)
                self.rect(POLY, cx - shift - half, edge, cx - shift + half, edge + sign * 0.13)
                self.rect(POLY, cx - max(half - abs(shift), 0.165), edge + sign * 0.1,
                          cx + max(half - abs(shift), 0.165), pad_y + sign * (CONT / 2 + 0.08))
                self.box(LICON, cx, pad_y, CONT, CONT)
                self.box(NPC, cx, pad_y, CONT + 0.2, CONT + 0.2)
                self.box(LI, cx, pad_y, 0.33, 0.33)
            pads.append((cx, pad_y))
        return diffusions, pads, cursor

    def comb(self, x0, x1, edge, side, contact_x, offset=0.13):
        """Poly bar joining gates beyond one edge of their strip, contacted at contact_x."""
        sign = 1 if side == "top" else -1
        near, far = edge + sign * offset, edge + sign * (offset + 0.3)
        self.rect(POLY, x0, near, x1, far)
        pad_y = (near + far) / 2
        left, right = min(x0, contact_x - 0.165), max(x1, contact_x + 0.165)
        self.rect(POLY, left, pad_y - 0.165, right, pad_y + 0.165)
        self.box(LICON, contact_x, pad_y, CONT, CONT)
        self.box(NPC, contact_x, pad_y, CONT + 0.2, CONT + 0.2)
        self.box(LI, contact_x, pad_y, 0.33, 0.33)
        return pad_y

    def tap(self, x0, y0, x1, y1, kind):
        """Well tap (kind "n", inside an n-well) or substrate tap ("p"), contacted along its length."""
        self.rect(TAP, x0, y0, x1, y1)
        implant = NSDM if kind == "n" else PSDM
        self.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if x1 - x0 >= y1 - y0:
            count = max(1, int((x1 - x0 - 0.41) / CONT_PITCH + 1e-6) + 1)
            first = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
            cy = (y0 + y1) / 2
            for index in range(count):
                self.box(LICON, first + index * CONT_PITCH, cy, CONT, CONT)
            self.rect(LI, first - 0.165, cy - 0.085, first + (count - 1) * CONT_PITCH + 0.165, cy + 0.085)
        else:
            cx = (x0 + x1) / 2
            self.licons(cx, y0 + 0.03, y1 - 0.03)

    def well(self, x0, y0, x1, y1):
        self.rect(NWELL, x0 - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE, x1 + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE)

    # MIM CAPACITOR
    def mim(self, x, y, side_x, side_y, bottom=True, plate=CAPM_BOTTOM):
        """cap_mim_m3_1 with its lower left corner at (x, y); the top plate on met4 through via3."""
        self.rect(CAPM, x, y, x + side_x, y + side_y)
        if bottom:
            self.rect(MET3, x - plate, y - plate, x + side_x + plate, y + side_y + plate)
        self.rect(MET4, x, y, x + side_x, y + side_y)
        columns = max(1, int((side_x - 0.6) / VIA3_PITCH) + 1)
        rows = max(1, int((side_y - 0.6) / VIA3_PITCH) + 1)
        for column in range(columns):
            for row in range(rows):
                cx = x + side_x / 2 + (column - (columns - 1) / 2) * VIA3_PITCH
                cy = y + side_y / 2 + (row - (rows - 1) / 2) * VIA3_PITCH
                self.box(VIA3, cx, cy, 0.2, 0.2)


# RAILS
# Straight met2 rails along the column, over the devices; x of each centre and its width.
# TE runs outermost, beside VDD alone: see the note on TE in the layout notes.
RAILS = {"VSS": (28.9, 0.8), "VS": (30.0, 0.4), "VB": (30.8, 0.4), "VC": (31.6, 0.4),
         "VNS": (32.4, 0.4), "VDD": (33.3, 0.8), "TE": (34.3, 0.4)}
CELL_WIDTH = 35.0
WELL_RIGHT = 34.6             # right end of the taps and wells that reach the VDD rail
PIN_EDGE = 0.0


def rails(drawing, height, label=False):
    for net, (x, width) in RAILS.items():
        drawing.rect(MET2, x - width / 2, 0, x + width / 2, height)
        if label:
            drawing.pin(MET2, net, x - width / 2, 0, x + width / 2, 1.0)


def to_rail(drawing, net, x, y, low=LI):
    """Horizontal met1 from a contact at (x, y) to a rail."""
    drawing.via(x, y, low, MET1)
    drawing.hwire(MET1, x, RAILS[net][0], y, 0.2)
    drawing.via(RAILS[net][0], y, MET1, MET2)


def strip_width(items):
    return sum((SD if item == "c" else GAP) if isinstance(item, str) else item[0] for item in items)


# RECEPTOR CELL
GRID_ORIGIN = 1.25           # lower left corner of the MIM grid in the receptor cell
RECEPTOR_HEIGHT = 35.0       # pitch, set by the MIM grid
CF_SPOT, HUB_SPOT, CT_SPOT = (0, 1), (0, 2), (0, 3)
# Ca spots in link order: each unit hangs on the one before it, so the last is a leaf
CA_SPOTS = [(1, 2), (1, 3), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2), (2, 3), (3, 0), (3, 1), (3, 2)]


def spot(column, row):
    return GRID_ORIGIN + column * MIM_PITCH, GRID_ORIGIN + row * MIM_PITCH


def receptor(library):
    """One receptor with one unit of Mb; the ports sit on its left edge and on the rails."""
    cell = Drawing(library, "receptor_cell")
    d = cell
    vo_x, vfb_x = 0.6, 1.5                                      # VO and VFB spines on met2

    # substrate tap
    tap_y = substrate_tap(d, 33.0)

    # NFET ROW
    # Strips share a top edge, so their pads line up on the PD bus.
    top_n = 3.6
    vo_bus, pd_bus, vs_y = 1.25, top_n + 0.335, 4.6
    cm_w = MCM[0] / 2                                            # Cm as two fingers
    cm, cm_gates, end = d.strip(1.5, top_n - cm_w, cm_w, ["c", (MCM[1], "top"), "c", (MCM[1], "top"), "c"], "n")
    mfb, mfb_gates, end = d.strip(end + 0.8, top_n - MFB[0], MFB[0], ["c", (MFB[1], "bottom"), "c"], "n")
    mn, mn_gates, end = d.strip(end + 0.8, top_n - MN[0], MN[0], ["c", (MN[1], "top"), "c"], "n")
    mas, mas_gates, end = d.strip(end + 0.8, top_n - MAS[0], MAS[0], ["c", (MAS[1], "bottom"), "c"], "n")

    # VO bus, also the VO pin
    for cx in cm:
        d.vwire(LI, cx, top_n - cm_w + 0.1, vo_bus, 0.17)
        d.via(cx, vo_bus, LI, MET1)
    d.vwire(LI, mn[0], top_n - MN[0] + 0.1, vo_bus, 0.17)
    d.via(mn[0], vo_bus, LI, MET1)
    d.hwire(MET1, PIN_EDGE + 0.1, mn[0], vo_bus, 0.2)
    d.via(vo_x, vo_bus, MET1, MET2)

    # sources to the tap
    for cx, bottom in ((mn[1], top_n - MN[0]), (mas[1], top_n - MAS[0])):
        d.vwire(LI, cx, bottom + 0.1, tap_y, 0.17)

    # PD bus, also the PD pin
    for gx, gy in cm_gates + mn_gates:
        d.via(gx, gy, LI, MET1)
    d.vwire(LI, mfb[0], top_n - 0.1, pd_bus, 0.17)
    d.via(mfb[0], pd_bus, LI, MET1)
    d.hwire(MET1, PIN_EDGE + 0.1, mn_gates[0][0], pd_bus, 0.2)

    # Mfb drain to VS, gate to the VFB spine; Mas gate to VNS
    d.vwire(LI, mfb[1], top_n - 0.1, vs_y, 0.17)
    to_rail(d, "VS", mfb[1], vs_y)
    gate_x, gate_y = mfb_gates[0]
    d.via(gate_x, gate_y, LI, MET2)
    d.hwire(MET2, vfb_x, gate_x, gate_y, 0.2)
    to_rail(d, "VNS", mas_gates[0][0], mas_gates[0][1])

    # GAD rises from the Mas drain
    gad_x, gad_y0 = mas[0], top_n + 0.5
    d.vwire(LI, gad_x, top_n - 0.1, gad_y0, 0.17)
    d.via(gad_x, gad_y0, LI, MET2)

    # VO WELL
    # Mad's six devices run two to a strip on three strips under two shared poly columns. The
    # strips turn at alternate ends through M2 and M4, so only those two inner nodes are contacted.
    # bottom: VO | Mw | VFB | xmad6 | M5 | xmad5 | M4
    # middle: M2 | xmad3 | MID | xmad4 | M4
    # top:    M2 | xmad2 | M1 | xmad1 | VO | Mar | GAD
    mad_x = 3.0
    width = MAD[0]
    ys = [6.2 + index * (width + 0.38) for index in range(3)]
    half = width / 2
    bottom_items = ["c", (MW[1], "bottom"), "c", (MAD[1], None), "u", (MAD[1], None), "c"]
    middle_items = ["c", (MAD[1], None), "u", (MAD[1], None), "c"]
    top_items = ["c", (MAD[1], None), "u", (MAD[1], None), "c", (MAR[1], "top"), "c"]
    sb, gb, _ = d.strip(mad_x, ys[0], width, bottom_items, "p")
    column_x = mad_x + SD + MW[1]
    sm, _, _ = d.strip(column_x, ys[1], width, middle_items, "p")
    st, gt, mad_end = d.strip(column_x, ys[2], width, top_items, "p")
    columns = [(column_x + SD, column_x + SD + MAD[1]),
               (column_x + SD + MAD[1] + GAP, column_x + SD + 2 * MAD[1] + GAP)]
    for x0, x1 in columns:
        d.rect(POLY, x0, ys[0], x1, ys[2] + width)
    d.vwire(LI, sm[0], ys[1] + half, ys[2] + half, 0.17)        # M2
    d.vwire(LI, sb[-1], ys[0] + half, ys[1] + half, 0.17)       # M4
    d.rect(PSDM, mad_x - IMPLANT, ys[0] - IMPLANT, mad_end + IMPLANT, ys[2] + width + IMPLANT)

    # GAD: Mad's columns joined below, to the replica's drain and gate and down to Mas
    # the contact keeps 0.235 um from the p+ strip (licon.9)
    comb_y = d.comb(columns[0][0], columns[1][1], ys[0], "bottom", gad_x, offset=0.2)
    for x0, x1 in columns:
        d.rect(POLY, x0, ys[0] - 0.2, x1, ys[0])
    d.via(gad_x, comb_y, LI, MET2)
    d.vwire(MET2, gad_x, gad_y0, comb_y, 0.2)
    mar_x, mar_y = gt[-1]
    d.vwire(LI, st[-1], ys[2] + half, mar_y, 0.17)
    d.hwire(LI, mar_x, st[-1], mar_y, 0.17)
    d.vwire(LI, st[-1], ys[2] + half, comb_y, 0.17)
    d.hwire(LI, gad_x, st[-1], comb_y, 0.17)

    # VFB: Mw gate and the shared diffusion, over to the spine
    mw_x, mw_y = gb[0]
    d.vwire(LI, sb[1], ys[0] + half, mw_y, 0.17)
    d.hwire(LI, mw_x, sb[1], mw_y, 0.17)
    d.via(sb[1], mw_y, LI, MET1)
    d.hwire(MET1, vfb_x, sb[1], mw_y, 0.2)
    d.via(vfb_x, mw_y, MET1, MET2)

    # VO: taps at both ends, Mw's source, the replica's source
    tap_left, tap_right = mad_x - 0.75, mad_end + 0.5
    vo_low, vo_high = 5.3, ys[2] + width + 0.55
    for tap_x in (tap_left, tap_right):
        d.tap(tap_x - 0.205, ys[0], tap_x + 0.205, ys[2] + width, "n")
    d.hwire(LI, tap_left, sb[0], ys[0] + half, 0.17)
    d.vwire(LI, tap_left, vo_low, ys[0] + 0.3, 0.17)
    d.via(tap_left, vo_low, LI, MET1)
    d.hwire(MET1, vo_x, tap_left, vo_low, 0.2)
    d.via(vo_x, vo_low, MET1, MET2)
    d.vwire(LI, st[-2], ys[2] + width - 0.1, vo_high, 0.17)
    d.via(st[-2], vo_high, LI, MET1)
    d.vwire(LI, tap_right, ys[2] + width - 0.3, vo_high, 0.17)
    d.via(tap_right, vo_high, LI, MET1)
    d.hwire(MET1, vo_x, tap_right, vo_high, 0.2)
    d.via(vo_x, vo_high, MET1, MET2)
    d.well(tap_left - 0.205, ys[0], tap_right + 0.205, ys[2] + width)

    # VDD WELL
    # Bottom to top: Mp strip, XQ bus, Mp strip and the cascode, XP bus, Ml and the Mb unit, tap.
    # The Mp strips alternate XP and XQ contacts; XP runs below the lower strip and above the upper.
    pm_x = 3.6
    lower_y = 10.6
    xp_low = lower_y - 0.4
    xq_bus = lower_y + MP[0] + 1.0
    upper_y = xq_bus + 0.4
    xp_high = upper_y + MP[0] + 1.0
    ml_y = xp_high + 0.4
    items = ["c"]
    for _ in range(MP_UNITS // 2):
        items += [(MP[1], "top"), "c"]
    xq_cells, xp_low_cells, xp_high_cells = [], [], []
    for row_y, xp_y, xp_cells in ((lower_y, xp_low, xp_low_cells), (upper_y, xp_high, xp_high_cells)):
        mp, mp_gates, mp_end = d.strip(pm_x, row_y, MP[0], items, "plvt")
        for index, cx in enumerate(mp):
            if index % 2 == 0:
                d.vwire(LI, cx, row_y + (0.1 if xp_y < row_y else MP[0] - 0.1), xp_y, 0.17)
                d.via(cx, xp_y, LI, MET1)
                xp_cells.append(cx)
            else:
                d.vwire(LI, cx, row_y + (MP[0] - 0.1 if xq_bus > row_y else 0.1), xq_bus, 0.17)
                d.via(cx, xq_bus, LI, MET1)
                xq_cells.append(cx)
        vb_y = mp_gates[0][1]
        for gx, gy in mp_gates:
            d.via(gx, gy, LI, MET1)
        d.hwire(MET1, mp_gates[0][0], RAILS["VB"][0], vb_y, 0.2)
        d.via(RAILS["VB"][0], vb_y, MET1, MET2)

    # cascode left of the upper strip: VO to the spine, XQ down to its bus
    mpc, mpc_gates, _ = d.strip(1.8, upper_y, MPC[0], ["c", (MPC[1], "top"), "c"], "p")
    for cx in mpc:
        d.vwire(LI, cx, upper_y + 0.1, xq_bus, 0.17)
        d.via(cx, xq_bus, LI, MET1)
    d.hwire(MET1, vo_x, mpc[0], xq_bus, 0.2)
    d.via(vo_x, xq_bus, MET1, MET2)
    xq_cells.append(mpc[1])
    d.hwire(MET1, min(xq_cells), max(xq_cells), xq_bus, 0.2)

    # Ml row: XP contacts down, VDD contacts up to the well tap, VC pads on top
    items = ["c"]
    for _ in range(ML_UNITS):
        items += [(ML[1], "top"), "c"]
    ml, ml_gates, ml_end = d.strip(pm_x, ml_y, ML[0], items, "p")
    vc_bus = ml_gates[0][1]
    ntap_y = vc_bus + 0.5
    for index, cx in enumerate(ml):
        if index % 2 == 0:
            d.vwire(LI, cx, ml_y + 0.1, xp_high, 0.17)
            d.via(cx, xp_high, LI, MET1)
            xp_high_cells.append(cx)
        else:
            d.vwire(LI, cx, ml_y + ML[0] - 0.1, ntap_y, 0.17)
    d.hwire(MET1, min(xp_low_cells), max(xp_low_cells), xp_low, 0.2)
    d.hwire(MET1, min(xp_high_cells), max(xp_high_cells), xp_high, 0.2)
    d.via(xp_low_cells[0], xp_low, MET1, MET2)
    d.via(xp_low_cells[0], xp_high, MET1, MET2)
    d.vwire(MET2, xp_low_cells[0], xp_low, xp_high, 0.2)
    for gx, gy in ml_gates:
        d.via(gx, gy, LI, MET1)
    pad_x, pad_y = mpc_gates[0]
    d.via(pad_x, pad_y, LI, MET2)
    d.vwire(MET2, pad_x, pad_y, vc_bus, 0.2)
    d.via(pad_x, vc_bus, MET1, MET2)
    d.hwire(MET1, pad_x, RAILS["VC"][0], vc_bus, 0.2)
    d.via(RAILS["VC"][0], vc_bus, MET1, MET2)

    # Mb unit beside Ml: VS drain on its left, next to the VS rail, tied to the gate pad below
    mb, mb_gates, mb_end = d.strip(ml_end + 0.8, ml_y, MP[0], ["c", (MP[1], "bottom"), "c"], "plvt")
    d.vwire(LI, mb[1], ml_y + MP[0] - 0.1, ntap_y, 0.17)
    mb_pad = mb_gates[0][1]
    d.vwire(LI, mb[0], ml_y + 0.1, mb_pad, 0.17)
    d.hwire(LI, mb[0], mb_gates[0][0], mb_pad, 0.17)
    to_rail(d, "VS", mb[0], mb_pad)

    # well tap on VDD
    tap_right = WELL_RIGHT
    d.tap(1.8, ntap_y - 0.205, tap_right, ntap_y + 0.205, "n")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)
    d.well(1.8, lower_y, tap_right, ntap_y + 0.205)

    # MIM GRID
    # Cf's own plate carries VFB, with a tab into the empty spot above it for the VFB hub. Every Ca
    # unit sits on one VSS plate, and its top plate has exactly one met4 link, so a lost link shows in LVS.
    cf_x, cf_y = spot(*CF_SPOT)
    d.mim(cf_x, cf_y, MIM_SIDE, MIM_SIDE, plate=GRID_PLATE)
    hub_x, hub_y = vfb_x, cf_y + MIM_SIDE + 2.25
    d.rect(MET3, cf_x - GRID_PLATE, cf_y + MIM_SIDE, hub_x + 0.6, hub_y + 0.4)
    d.via(hub_x, hub_y, MET2, MET3)
    d.via(hub_x, hub_y, MET3, MET4)
    d.vwire(MET2, vfb_x, mfb_gates[0][1], hub_y, 0.2)

    # Cf's top plate down to the VO spine through an island of met3 in the hub spot
    island_x, island_y = cf_x + 3.25, cf_y + MIM_SIDE + 6.25
    d.vwire(MET4, island_x, cf_y + MIM_SIDE - 0.25, island_y, 0.5)
    d.via(island_x, island_y, MET3, MET4)
    d.via(island_x, island_y, MET2, MET3)
    d.hwire(MET2, vo_x, island_x, island_y, 0.2)
    d.vwire(MET2, vo_x, vo_bus, island_y, 0.2)

    # Ct in the top spot, its bottom plate out to the CTB pin
    ct_x, ct_y = spot(*CT_SPOT)
    ct_x, ct_y = ct_x + (MIM_SIDE - CT_SIDE) / 2, ct_y + (MIM_SIDE - CT_SIDE) / 2
    d.mim(ct_x, ct_y, CT_SIDE, CT_SIDE, plate=GRID_PLATE)
    ctb_y = ct_y + CT_SIDE / 2
    d.rect(MET3, PIN_EDGE, ctb_y - 0.4, ct_x, ctb_y + 0.4)

    # VFB bus on met4: hub, Ct, first Ca unit
    bus_y = spot(*HUB_SPOT)[1] + MIM_SIDE - 0.75
    d.vwire(MET4, hub_x, hub_y, bus_y, 0.5)
    d.hwire(MET4, hub_x, spot(*CA_SPOTS[0])[0] + 0.25, bus_y, 0.5)
    d.vwire(MET4, ct_x + CT_SIDE / 2, bus_y, ct_y + 0.25, 0.5)

    # Ca units and their links
    placed = []
    for unit, (column, row) in enumerate(CA_SPOTS):
        ux, uy = spot(column, row)
        d.mim(ux, uy, MIM_SIDE, MIM_SIDE, bottom=False)
        if unit == 0:
            placed.append((column, row))
            continue
        if (column - 1, row) in placed:
            d.rect(MET4, ux - (MIM_PITCH - MIM_SIDE), uy + 3.0, ux, uy + 4.0)
        elif (column, row - 1) in placed:
            d.rect(MET4, ux + 3.0, uy - (MIM_PITCH - MIM_SIDE), ux + 4.0, uy)
        else:
            d.rect(MET4, ux + 3.0, uy + MIM_SIDE, ux + 4.0, uy + MIM_PITCH)
        placed.append((column, row))
    plate_x0 = GRID_ORIGIN + MIM_PITCH - GRID_PLATE
    plate_x1 = GRID_ORIGIN + 3 * MIM_PITCH + MIM_SIDE + GRID_PLATE
    plate_y1 = GRID_ORIGIN + 3 * MIM_PITCH + MIM_SIDE + GRID_PLATE
    d.rect(MET3, plate_x0, GRID_ORIGIN - GRID_PLATE, plate_x1, plate_y1)
    for row in range(3):
        d.via(RAILS["VSS"][0], GRID_ORIGIN + row * MIM_PITCH + MIM_SIDE + (MIM_PITCH - MIM_SIDE) / 2, MET2, MET3)

    rails(d, RECEPTOR_HEIGHT)
    pins = {"VO": (MET1, vo_bus - 0.1, vo_bus + 0.1), "PD": (MET1, pd_bus - 0.1, pd_bus + 0.1),
            "CTB": (MET3, ctb_y - 0.4, ctb_y + 0.4)}
    return cell, RECEPTOR_HEIGHT, pins


def edge_pins(drawing, pins, y, suffix=""):
    """Port labels of a placed cell, on its metal at the column's left edge."""
    for net, (layer, low, high) in pins.items():
        drawing.pin(layer, net + suffix, PIN_EDGE, y + low, PIN_EDGE + 0.2, y + high)


# BIAS CELL
def substrate_tap(d, right):
    """The p tap along a cell's bottom edge, joined to the VSS rail."""
    tap_y = 0.555
    d.tap(1.0, tap_y - 0.205, right, tap_y + 0.205, "p")
    d.via(RAILS["VSS"][0], tap_y, LI, MET2)
    return tap_y


def chain(lengths, pad=None):
    """Items of gates in series with short uncontacted diffusions, contacted at both ends."""
    items = ["c"]
    for index, length in enumerate(lengths):
        items += [(length, pad), "c" if index == len(lengths) - 1 else "u"]
    return items


def bias_cell(library):
    """The shared bias but Mb: floor sinks, bias filter with bypass, clamp replica and Cb."""
    cell = Drawing(library, "bias_cell")
    d = cell

    # substrate tap
    tap_y = substrate_tap(d, RAILS["VSS"][0] + 0.3)

    # NFET ROW: test inverter's nfet, floor sinks, clamp threshold sink
    top_n = 5.6
    vs_y, vc_y = 6.6, 7.1
    mti, mti_gates, _ = d.strip(1.8, top_n - MTI[0], MTI[0], ["c", (MTI[1], "bottom", 0.1), "c"], "n")
    floor_w = MFLOOR[0] / 2                                      # each unit as two fingers
    items = ["c"]
    for _ in range(2 * MFLOOR_UNITS):
        items += [(MFLOOR[1], None), "c"]
    mfl, mfl_gates, mfl_end = d.strip(3.6, top_n - floor_w, floor_w, items, "n")
    vns_y = d.comb(3.6 + SD, mfl_end - SD, top_n, "top", mfl_end + 0.45)
    d.via(mfl_end + 0.45, vns_y, LI, MET1)
    d.hwire(MET1, mfl_end + 0.45, RAILS["VNS"][0], vns_y, 0.2)
    d.via(RAILS["VNS"][0], vns_y, MET1, MET2)

    # Mi lies along the row as one wide finger, source below the gate and drain above, because a
    # W=16 um finger does not fit the row's height and narrower fingers are another model bin
    mi_x, mi_y = mfl_end + 1.27, top_n - floor_w
    mi_end = mi_x + MI[0]
    if mi_end > RAILS["VSS"][0] - 1.0:
        raise SystemExit("layout/core.py: Mi does not fit the bias cell's nfet row")
    gate_y = mi_y + SD
    drain_y = gate_y + MI[1]
    d.rect(DIFF, mi_x, mi_y, mi_end, drain_y + SD)
    d.rect(NSDM, mi_x - IMPLANT, mi_y - IMPLANT, mi_end + IMPLANT, drain_y + SD + IMPLANT)
    count = int((MI[0] - SD) / CONT_PITCH + 1e-6) + 1
    first = mi_x + MI[0] / 2 - (count - 1) * CONT_PITCH / 2
    last = first + (count - 1) * CONT_PITCH
    for row_y in (mi_y + SD / 2, drain_y + SD / 2):
        for index in range(count):
            d.box(LICON, first + index * CONT_PITCH, row_y, CONT, CONT)
        d.rect(LI, first - CONT / 2 - 0.08, row_y - CONT / 2, last + CONT / 2 + 0.08, row_y + CONT / 2)

    # gate contacted beyond the left end, joined in li to the floor sinks' gate contact
    pad_x, pad_y = mi_x - 0.5, gate_y + MI[1] / 2
    d.rect(POLY, pad_x, gate_y, mi_end + ENDCAP, drain_y)
    d.box(POLY, pad_x, pad_y, 0.33, 0.33)
    d.box(LICON, pad_x, pad_y, CONT, CONT)
    d.box(NPC, pad_x, pad_y, CONT + 0.2, CONT + 0.2)
    d.box(LI, pad_x, pad_y, 0.33, 0.33)
    d.vwire(LI, pad_x, pad_y, vns_y, 0.17)
    d.rect(LI, mfl_end + 0.45 - 0.165, vns_y - 0.165, pad_x + 0.085, vns_y + 0.165)

    # sources down to the tap, drains up to their rail
    def fingers_to_rail(contacts, width, bus_y, rail):
        for index, cx in enumerate(contacts):
            if index % 2 == 0:
                d.vwire(LI, cx, top_n - width + 0.1, tap_y, 0.17)
            else:
                d.vwire(LI, cx, top_n - 0.1, bus_y, 0.17)
                d.via(cx, bus_y, LI, MET1)
        d.hwire(MET1, contacts[1], RAILS[rail][0], bus_y, 0.2)
        d.via(RAILS[rail][0], bus_y, MET1, MET2)

    fingers_to_rail(mfl, floor_w, vs_y, "VS")
    straps = [first + index * (last - first) / 3 for index in range(4)]
    for cx in straps:
        d.vwire(LI, cx, mi_y + SD / 2, tap_y, 0.17)
        d.vwire(LI, cx, drain_y + SD / 2, vc_y, 0.17)
        d.via(cx, vc_y, LI, MET1)
    d.hwire(MET1, straps[0], RAILS["VC"][0], vc_y, 0.2)
    d.via(RAILS["VC"][0], vc_y, MET1, MET2)

    d.vwire(LI, mti[0], top_n - 0.3, tap_y, 0.17)
    to_rail(d, "TE", mti_gates[0][0], mti_gates[0][1])
    teb_x = mti[1]
    d.vwire(LI, teb_x, top_n - 0.3, 6.1, 0.17)
    d.via(teb_x, 6.1, LI, MET2)

    # Ib0 SINK: three unit nfets in series, GF at its right end
    mfs_y = 7.9
    mfs, mfs_gates, mfs_end = d.strip(1.0, mfs_y, MFS[0], chain([MFS[1]] * MFS_UNITS, pad="top"), "n")
    for gx, gy in mfs_gates:
        d.via(gx, gy, LI, MET1)
    d.hwire(MET1, mfs_gates[0][0], RAILS["VNS"][0], mfs_gates[0][1], 0.2)
    d.via(RAILS["VNS"][0], mfs_gates[0][1], MET1, MET2)
    d.vwire(LI, mfs[0], mfs_y + 0.2, tap_y, 0.17)
    gf_x = mfs[-1]
    d.vwire(LI, gf_x, mfs_y + 0.2, 9.2, 0.17)
    d.via(gf_x, 9.2, LI, MET2)

    # FILTER WELL
    # The pair runs on two strips under one shared poly column, joined at their right ends by a
    # contacted MIDF in li. The bypass and the replica take the left ends, so VB stays one p+
    # diffusion between xmtb and xmf1.
    # lower: VS | xmtb | VB | xmf1 | MIDF
    # upper: GF | xmfr | VS | xmf2 | MIDF
    pair_x = 1.0 + max(MTB[1], MFR[1]) + 2 * SD
    low_y = 9.6
    high_y = low_y + MF[0] + 0.5
    lower_items = ["c", (MTB[1], "bottom"), "c", (MF[1], None), "c"]
    upper_items = ["c", (MFR[1], "top"), "c", (MF[1], "top"), "c"]
    fl, fl_gates, fl_end = d.strip(pair_x - MTB[1] - 2 * SD, low_y, MF[0], lower_items, "p")
    fu, fu_gates, _ = d.strip(pair_x - MFR[1] - 2 * SD, high_y, MF[0], upper_items, "p")
    d.rect(POLY, pair_x, low_y, pair_x + MF[1], high_y + MF[0])
    d.rect(PSDM, fu[0] - SD / 2 - IMPLANT, low_y - IMPLANT, fl_end + IMPLANT, high_y + MF[0] + IMPLANT)
    low_mid, high_mid = low_y + MF[0] / 2, high_y + MF[0] / 2
    d.vwire(LI, fl[-1], low_mid, high_mid, 0.17)                 # MIDF

    # VS from both strips, VB from the lower one
    d.via(fl[0], low_mid, LI, MET1)
    d.vwire(MET1, fl[0], low_mid, high_mid, 0.2)
    d.via(fu[1], high_mid, LI, MET1)
    d.hwire(MET1, fl[0], RAILS["VS"][0], high_mid, 0.2)
    d.via(RAILS["VS"][0], high_mid, MET1, MET2)
    to_rail(d, "VB", fl[1], low_mid)

    # GF bus over the upper strip, fed from the Ib0 sink
    gf_bus = fu_gates[0][1]
    for gx, gy in fu_gates:
        d.via(gx, gy, LI, MET1)
    d.vwire(LI, fu[0], high_y + 0.2, gf_bus, 0.17)
    d.via(fu[0], gf_bus, LI, MET1)
    d.hwire(MET1, fu[0], gf_x, gf_bus, 0.2)
    d.vwire(MET2, gf_x, 9.2, gf_bus, 0.2)
    d.via(gf_x, gf_bus, MET1, MET2)

    ftap_y = gf_bus + 0.75
    d.tap(1.0, ftap_y - 0.205, WELL_RIGHT, ftap_y + 0.205, "n")
    d.via(RAILS[FILTER_WELL][0], ftap_y, LI, MET2)
    d.well(1.0, low_y, WELL_RIGHT, ftap_y + 0.205)
    filter_top = ftap_y + 0.205 + WELL_ENCLOSURE

    # TEB from the inverter to the bypass gate and up to the inverter's pfet
    teb_turn = filter_top + 0.6
    d.vwire(MET2, teb_x, 6.1, teb_turn, 0.2)
    teb_x1, teb_y1 = fl_gates[0]
    d.via(teb_x1, teb_y1, LI, MET1)
    d.hwire(MET1, teb_x, teb_x1, teb_y1, 0.2)
    d.via(teb_x, teb_y1, MET1, MET2)

    # VDD WELL: clamp replica in three aligned strips, inverter pfet beside them
    cy0 = filter_top + WELL_SPACING + 0.5 + 0.5
    pitch = MC[0] + 0.5
    per_strip = 3
    strips = [list(range(start, min(start + per_strip, MC_UNITS))) for start in range(0, MC_UNITS, per_strip)]
    contacts = []
    for row, units in enumerate(strips):
        items = chain([MC[1]] * len(units))
        if row == 0:
            items[1] = (MC[1], "bottom")
            items[3] = (MC[1], "bottom")
            items[5] = (MC[1], "bottom")
        found, gates, _ = d.strip(1.0, cy0 + row * pitch, MC[0], items, "p")
        contacts.append(found)
        if row == 0:
            pads = gates
    last_top = cy0 + (len(strips) - 1) * pitch + MC[0]
    d.rect(PSDM, 1.0 - IMPLANT, cy0 - IMPLANT, 1.0 + strip_width(chain([MC[1]] * per_strip)) + IMPLANT,
           last_top + IMPLANT)
    for column in range(per_strip):
        gx0 = 1.0 + SD + column * (MC[1] + GAP)
        rows = [row for row, units in enumerate(strips) if len(units) > column]
        d.rect(POLY, gx0, cy0, gx0 + MC[1], cy0 + rows[-1] * pitch + MC[0])
    # the chain turns at alternate ends, so its inner nodes are strapped right, then left
    half = MC[0] / 2
    for row in range(len(strips) - 1):
        side = -1 if row % 2 == 0 else 0
        x_side = contacts[row][side]
        d.vwire(LI, x_side, cy0 + row * pitch + half, cy0 + (row + 1) * pitch + half, 0.17)
    pad_y = pads[0][1]
    d.vwire(LI, contacts[0][0], cy0 + half, pad_y, 0.17)
    d.hwire(LI, contacts[0][0], pads[0][0], pad_y, 0.17)
    for gx, gy in pads:
        d.via(gx, gy, LI, MET1)
    d.hwire(MET1, pads[0][0], RAILS["VC"][0], pad_y, 0.2)
    d.via(RAILS["VC"][0], pad_y, MET1, MET2)
    vdd_x = contacts[-1][-1] if (len(strips) - 1) % 2 == 0 else contacts[-1][0]
    ntap_y = last_top + 0.7
    d.vwire(LI, vdd_x, last_top - 0.2, ntap_y, 0.17)

    mtp_x = 27.0
    mtp_y = last_top - MC[0] / 2 - MTP[0]
    mtp, mtp_gates, mtp_end = d.strip(mtp_x, mtp_y, MTP[0], ["c", (MTP[1], "bottom"), "c"], "p")
    d.vwire(LI, mtp[0], mtp_y + 0.2, ntap_y, 0.17)
    to_rail(d, "TE", mtp_gates[0][0], mtp_gates[0][1])
    teb_x2 = mtp[1]
    teb_top = mtp_y - 0.9
    d.vwire(LI, teb_x2, mtp_y + 0.2, mtp_y + MTP[0] + 0.4, 0.17)
    d.via(teb_x2, mtp_y + MTP[0] + 0.4, LI, MET2)
    d.via(teb_x, teb_turn, MET1, MET2)
    d.hwire(MET1, teb_x, teb_x2, teb_turn, 0.2)
    d.via(teb_x2, teb_turn, MET1, MET2)
    d.vwire(MET2, teb_x2, teb_turn, mtp_y + MTP[0] + 0.4, 0.2)

    d.tap(1.0, ntap_y - 0.205, WELL_RIGHT, ntap_y + 0.205, "n")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)
    d.well(1.0, cy0, WELL_RIGHT, ntap_y + 0.205)

    # HOLD CAPACITOR Cb: VB below on met3, VDD above on met4
    cb_x, cb_y = 1.0, 1.2
    d.mim(cb_x, cb_y, CB_SIDE, CB_SIDE)
    ext_y = 3.0
    d.hwire(MET3, cb_x + CB_SIDE, RAILS["VB"][0] + 0.25, ext_y, 0.6)
    d.via(RAILS["VB"][0], ext_y, MET2, MET3)
    top_y = cb_y + CB_SIDE * 0.75
    d.hwire(MET4, cb_x + CB_SIDE - 0.25, RAILS["VDD"][0], top_y, 0.5)
    d.via(RAILS["VDD"][0], top_y, MET2, MET4)

    height = max(cb_y + CB_SIDE + 1.04, ntap_y + 0.205 + WELL_ENCLOSURE + 0.7)
    height = math.ceil(height / 0.2) * 0.2
    rails(d, height)
    return cell, height


# DUMMY CELL
def dummy_cell(library):
    """Dummy nfets, Mp units and MIM units at an end of the row, every terminal on its supply."""
    cell = Drawing(library, "dummy_cell")
    d = cell

    tap_y = substrate_tap(d, RAILS["VSS"][0] + 0.3)

    # nfets on VSS, gates joined below
    ny = 1.7
    items = ["c"]
    for _ in range(3):
        items += [(MAS[1], None), "c"]
    nd, _, n_end = d.strip(1.5, ny, MAS[0], items, "n")
    comb_y = d.comb(1.5 + SD, n_end - SD, ny, "bottom", n_end + 0.45)
    for cx in nd:
        d.vwire(LI, cx, ny + 0.2, tap_y, 0.17)
    d.vwire(LI, n_end + 0.45, comb_y, tap_y, 0.17)

    # Mp units on VDD, gates joined above
    py = ny + MAS[0] + 1.3
    items = ["c"]
    for _ in range(MP_UNITS // 2):
        items += [(MP[1], None), "c"]
    pd, _, p_end = d.strip(1.8, py, MP[0], items, "plvt")
    ntap_y = py + MP[0] + 0.9
    comb_y = d.comb(1.8 + SD, p_end - SD, py + MP[0], "top", p_end + 0.45)
    for cx in pd:
        d.vwire(LI, cx, py + 0.2, ntap_y, 0.17)
    d.vwire(LI, p_end + 0.45, comb_y, ntap_y, 0.17)
    d.tap(1.8, ntap_y - 0.205, WELL_RIGHT, ntap_y + 0.205, "n")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)
    d.well(1.8, py, WELL_RIGHT, ntap_y + 0.205)

    # MIM units of the grid's shape, both plates on VSS
    my = 1.2
    units = int((RAILS["VSS"][0] - 2.5) / (MIM_SIDE + 0.84))
    for unit in range(units):
        ux = 1.0 + unit * (MIM_SIDE + 0.84)
        d.mim(ux, my, MIM_SIDE, MIM_SIDE, bottom=False)
        if unit:
            d.rect(MET4, ux - 0.84, my, ux, my + MIM_SIDE)
    last = 1.0 + units * (MIM_SIDE + 0.84) - 0.84
    d.rect(MET3, 1.0 - CAPM_BOTTOM, my - CAPM_BOTTOM, RAILS["VSS"][0] + 0.4, my + MIM_SIDE + CAPM_BOTTOM)
    d.rect(MET4, last, my + MIM_SIDE / 2 - 0.25, last + 1.5, my + MIM_SIDE / 2 + 0.25)
    d.via(last + 1.2, my + MIM_SIDE / 2, MET3, MET4)
    d.via(RAILS["VSS"][0], my + MIM_SIDE / 2, MET2, MET3)

    height = max(ntap_y + 0.205 + WELL_ENCLOSURE, my + MIM_SIDE) + 0.7
    height = math.ceil(height / 0.2) * 0.2
    rails(d, height)
    return cell, height


# CORE
def core(library):
    """Bias block, dummy row, eight receptors at one pitch, dummy row; ports at the left edge and on the rails."""
    receptor_drawing, receptor_height, pins = receptor(library)
    bias_drawing, bias_height = bias_cell(library)
    dummy_drawing, dummy_height = dummy_cell(library)
    top = Drawing(library, "core")

    y = 0.0
    top.place(bias_drawing, 0, y)
    y += bias_height
    top.place(dummy_drawing, 0, y)
    y += dummy_height
    for index in range(RECEPTORS):
        top.place(receptor_drawing, 0, y)
        edge_pins(top, pins, y, str(index))
        y += receptor_height
    top.place(dummy_drawing, 0, y)
    y += dummy_height

    for net in ("VDD", "VSS", "TE", "VNS"):
        x, width = RAILS[net]
        top.pin(MET2, net, x - width / 2, 0, x + width / 2, 1.0)
    return top, receptor_height, y


# TEST CELL
def device_test(library):
    """One of each device kind and one MIM unit, for a first DRC and LVS (layout/devtest.sp)."""
    top = Drawing(library, "devtest")

    # nfet, MOS capacitor and substrate tap
    d, g, _ = top.strip(0, 0, 0.84, ["c", (1.0, "top"), "c"], "n")
    dc, gc, _ = top.strip(3, 0, 4.0, ["c", (0.5, "top"), "c"], "n")
    top.tap(0, -2.0, 2.0, -1.59, "p")
    top.vwire(LI, d[0], 0.3, -1.8, 0.17)
    top.via(d[0], -1.0, LI, MET1)

    # pfet and lvt pfet in one well on VDD
    wy = 6.0
    dp, gp, _ = top.strip(0, wy, 0.42, ["c", (2.0, "bottom"), "c"], "p")
    dl, gl, _ = top.strip(4, wy, 2.0, ["c", (4.0, "bottom"), "c"], "plvt")
    top.tap(0, wy + 2.6, 8.58, wy + 3.01, "n")
    top.well(0, wy, 8.58, wy + 3.01)
    top.vwire(LI, dp[0], wy + 0.2, wy + 2.8, 0.17)
    top.vwire(LI, dl[0], wy + 1, wy + 2.8, 0.17)
    top.via(dp[0], wy + 2.8, LI, MET1)

    # A: every gate but the capacitor's
    for x, y in (g[0], gp[0], gl[0]):
        top.via(x, y, LI, MET1)
    top.vwire(MET1, g[0][0], g[0][1], 5.2, 0.2)
    top.hwire(MET1, g[0][0], gl[0][0], 5.2, 0.2)
    top.vwire(MET1, gp[0][0], gp[0][1], 5.2, 0.2)
    top.vwire(MET1, gl[0][0], gl[0][1], 5.2, 0.2)

    # B: both drains and the capacitor's diffusions
    top.via(d[1], 0.42, LI, MET1)
    top.vwire(LI, dp[1], wy + 0.2, 4.6, 0.17)
    top.via(dp[1], 4.6, LI, MET1)
    top.vwire(MET1, d[1], 0.42, 4.6, 0.2)
    top.hwire(MET1, d[1], dp[1], 4.6, 0.2)
    top.via(dc[0], 2, LI, MET1)
    top.via(dc[1], 2, LI, MET1)
    top.hwire(MET1, d[1], dc[1], 2, 0.2)

    # C: capacitor gate and lvt drain
    top.via(gc[0][0], gc[0][1], LI, MET1)
    top.via(dl[1], wy + 1.0, LI, MET1)
    top.hwire(MET1, gc[0][0], dl[1], gc[0][1], 0.2)
    top.vwire(MET1, dl[1], gc[0][1], wy + 1.0, 0.2)

    # MIM unit, away from the devices
    top.mim(12, 0, 5, 5)

    # labels
    top.label(MET1, "VSS", d[0], -1.0)
    top.label(MET1, "VDD", dp[0], wy + 2.8)
    top.label(MET1, "A", g[0][0], 3.0)
    top.label(MET1, "B", d[1], 1.5)
    top.label(MET1, "C", dl[1], 5.0)
    top.label(MET4, "D", 14.5, 2.5)
    top.label(MET3, "E", 14.5, 5.1)
    return top


def check_parameters():
    """Stop on sizes that the drawing cannot follow without changes to its code."""
    problems = []
    if MAD_UNITS != 6:
        problems.append("Mad is drawn as six series devices, two to a strip")
    if MP_UNITS % 2:
        problems.append("Mp is drawn as two equal strips")
    if len(CA_SPOTS) != CA_UNITS:
        problems.append("every Ca unit needs its spot in the grid")
    if not MAD[0] == MAR[0] == MW[0]:
        problems.append("Mad, its replica and Mw are drawn at one width")
    if not MF[0] == MFR[0] == MTB[0]:
        problems.append("the filter pair, its replica and the bypass are drawn at one width")
    if 1.0 + max(MTB[1], MFR[1]) + MF[1] + 3 * SD > WELL_RIGHT - 0.5:
        problems.append("the filter pair is drawn one device to a strip within the cell")
    if MB_UNITS != RECEPTORS:
        problems.append("one Mb unit is drawn in each receptor cell")
    if problems:
        raise SystemExit("layout/core.py: " + "; ".join(problems))


def main():
    check_parameters()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--test", action="store_true", help="write the device test cell only")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.test:
        device_test(library)
        library.write_gds(out / "devtest.gds")
        return
    top, pitch, height = core(library)
    library.write_gds(out / "core.gds")
    print(f"core {CELL_WIDTH:.1f} x {height:.1f} um, receptor pitch {pitch:.1f} um")


if __name__ == "__main__":
    main()
