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
MIRROR_GATES = 7             # each mirror strip: end dummy, five gates, end dummy
MB_POSITION = 3              # Mb's gate in its strip, counted from 0
MPC = (2.0, 0.5)             # cascode
ML = (2.0, 8.0)
ML_UNITS = 3
MAD = (0.42, 12.0)
MAD_UNITS = 6                # in series, two to a strip, three strips
MAR = (0.42, 2.0)
MAS = (0.42, 8.0)
MCG = (2.0, 8.0)             # gate hold capacitor on GAD, nfet fingers
MCG_FINGERS = 2
MW = (0.42, 1.0)
MIM_UNIT = 2.5               # Ct, and every unit of Cf and Ca
CF_UNITS = 8
CA_UNITS = 80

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
CLAMP_NETS = [["VC", "C1", "C2", "C3"], ["C6", "C5", "C4", "C3"], ["C6", "C7", "VDD"]]   # strips, left to right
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
VIA4 = (71, 44)
MET5 = (72, 20)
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
MIM_GAP = 0.84               # capm.2a, between units on one plate
GROUP_GAP = 1.5              # between units on different plates, for capm.11
MIM_PITCH = MIM_UNIT + MIM_GAP
SHIELD_GAP = 1.6             # met5.2
NET = 1                      # GDS property that carries a junction's net


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """A gdstk cell with the few shapes this core needs."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        if net:
            shape.set_gds_property(NET, net)
        self.cell.add(shape)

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
        order = [LI, MET1, MET2, MET3, MET4, MET5]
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
            elif layer == MET4:
                self.box(MET4, x, y, 1.2, 1.2)
                self.box(VIA4, x, y, 0.8, 0.8)
                self.box(MET5, x, y, 1.6, 1.6)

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
    def strip(self, x, y, width, items, kind, nets=()):
        """Gates in series on one diffusion strip.

        items alternate diffusions and gates: a diffusion is "c" (contacted) or "u" (short, no
        contact), a gate is (length, pad) or (length, pad, shift) with pad "top", "bottom" or None.
        nets names each diffusion in order; a channel is counted with the diffusion after it.
        Returns the contact x of each diffusion (None if uncontacted) and, for each gate, its pad's
        centre x and y.
        """
        cursor = x
        diffusions, gates, pieces = [], [], []
        for item in items:
            if isinstance(item, str):
                length = SD if item == "c" else GAP
                diffusions.append((cursor + length / 2) if item == "c" else None)
                pieces.append((cursor, cursor + length, len(diffusions) - 1))
                cursor += length
            else:
                length, pad, shift = (item + (0.0,))[:3]
                gates.append((cursor, cursor + length, pad, shift))
                pieces.append((cursor, cursor + length, len(diffusions)))
                cursor += length
        nets = list(nets)
        for x0, x1, index in pieces:
            self.rect(DIFF, x0, y, x1, y + width, net=nets[min(index, len(nets) - 1)] if nets else None)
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

    def tap(self, x0, y0, x1, y1, kind, net=None):
        """Well tap (kind "n", inside an n-well) or substrate tap ("p"), contacted along its length."""
        self.rect(TAP, x0, y0, x1, y1, net=net)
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

    def well(self, x0, y0, x1, y1, net=None):
        self.rect(NWELL, x0 - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE, x1 + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE,
                  net=net)
        return y0 - WELL_ENCLOSURE, y1 + WELL_ENCLOSURE

    def shield(self, net, y0, y1):
        """A met5 band across the whole cell, tagged with the supply that its ties reach."""
        self.rect(MET5, 0, y0, CELL_WIDTH, y1, net=net)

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
RECEPTOR_HEIGHT = 35.0       # pitch
# Cf is one column of units at the left with Ct above it, each on its own plate; Ca is a block of
# eight columns and ten rows on the VSS plate.
GRID_Y = 1.2
CF_X = 2.25
CA_X = CF_X + MIM_UNIT + GROUP_GAP
CA_COLUMNS, CA_ROWS = 8, 10
CA_ROOT = (0, 8)             # the Ca unit that the VFB bus reaches
VSS_TIE_X = CA_X + 3 * MIM_PITCH + MIM_UNIT / 2


def ca_spots():
    """Ca spots in link order, breadth first from the root; each unit links to the one it was reached from."""
    free = {(column, row) for column in range(CA_COLUMNS) for row in range(CA_ROWS)}
    order, parent = [CA_ROOT], {CA_ROOT: None}
    for here in order:
        column, row = here
        for step in ((0, -1), (0, 1), (-1, 0), (1, 0)):
            there = (column + step[0], row + step[1])
            if there in free and there not in parent:
                parent[there] = here
                order.append(there)
    return [(spot, parent[spot]) for spot in order]


def ca_position(column, row):
    return CA_X + column * MIM_PITCH, GRID_Y + row * MIM_PITCH


def link(d, a, b):
    """Met4 link between two neighbouring unit top plates at lower left corners a and b."""
    (ax, ay), (bx, by) = sorted((a, b))
    middle = MIM_UNIT / 2
    if ay == by:
        d.rect(MET4, ax + MIM_UNIT, ay + middle - 0.5, bx, ay + middle + 0.5)
    else:
        (ax, ay), (bx, by) = sorted((a, b), key=lambda corner: corner[1])
        d.rect(MET4, ax + middle - 0.5, ay + MIM_UNIT, ax + middle + 0.5, by)


def receptor(library):
    """One receptor with one unit of Mb; the ports sit on its left edge and on the rails."""
    cell = Drawing(library, "receptor_cell")
    d = cell
    vfb_x, vo_x = 0.6, 1.5                                      # VFB and VO spines on met2

    # substrate tap
    tap_y = substrate_tap(d, 33.0)

    # NFET ROW
    # Strips share a top edge, so their pads line up on the PD bus.
    top_n = 3.6
    vo_bus, pd_bus, vs_y = 1.25, top_n + 0.335, 4.6
    cm_w = MCM[0] / 2                                            # Cm as two fingers
    cm, cm_gates, end = d.strip(1.5, top_n - cm_w, cm_w, ["c", (MCM[1], "top"), "c", (MCM[1], "top"), "c"], "n",
                                ["VO"])
    mfb, mfb_gates, end = d.strip(end + 0.8, top_n - MFB[0], MFB[0], ["c", (MFB[1], "bottom"), "c"], "n",
                                  ["PD", "VS"])
    mn, mn_gates, end = d.strip(end + 0.8, top_n - MN[0], MN[0], ["c", (MN[1], "top"), "c"], "n", ["VO", "VSS"])
    mas, mas_gates, end = d.strip(end + 0.8, top_n - MAS[0], MAS[0], ["c", (MAS[1], "bottom"), "c"], "n",
                                  ["GAD", "VSS"])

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
    d.via(gate_x, gate_y, LI, MET1)
    d.hwire(MET1, vfb_x, gate_x, gate_y, 0.2)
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
    sb, gb, _ = d.strip(mad_x, ys[0], width, bottom_items, "p", ["VO", "VFB", "M5", "M4"])
    column_x = mad_x + SD + MW[1]
    sm, _, _ = d.strip(column_x, ys[1], width, middle_items, "p", ["M2", "MID", "M4"])
    st, gt, mad_end = d.strip(column_x, ys[2], width, top_items, "p", ["M2", "M1", "VO", "GAD"])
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
        d.tap(tap_x - 0.205, ys[0], tap_x + 0.205, ys[2] + width, "n", "VO")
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
    d.well(tap_left - 0.205, ys[0], tap_right + 0.205, ys[2] + width, "VO")

    # VDD WELL
    # Bottom to top: Mp strip, XQ bus, Mp strip, XP bus, the cascode and Ml, tap, Mb strip. The three
    # mirror strips have seven L=4 gates at one spacing: an end dummy, five units, an end dummy. The
    # Mp strips alternate XP and XQ contacts; XP runs below the lower strip and above the upper. An
    # end dummy has both diffusions on the net of the unit beside it and its gate on VDD through a
    # small well tap at the strip's end. LVS keeps these dummies, so the schematic names them.
    pm_x = 1.8
    lower_y = 10.6
    xp_low = lower_y - 0.4
    xq_bus = lower_y + MP[0] + 1.0
    upper_y = xq_bus + 0.4
    xp_high = upper_y + MP[0] + 1.0
    ml_y = xp_high + 0.4
    inner = [("XP", "XQ")[index % 2] for index in range(MP_UNITS // 2 + 1)]
    mp_nets = inner[:1] + inner + inner[-1:]
    left_tap = pm_x - 0.595
    right_tap = pm_x + strip_width(["c"] + [(MP[1], None), "c"] * MIRROR_GATES) + 0.685
    d.tap(left_tap - 0.205, lower_y, left_tap + 0.205, upper_y + MP[0], "n", "VDD")
    d.tap(right_tap - 0.205, lower_y, right_tap + 0.205, upper_y + MP[0] + 0.5, "n", "VDD")
    xq_cells, xp_low_cells, xp_high_cells = [], [], []
    for row_y, xp_y, xp_cells in ((lower_y, xp_low, xp_low_cells), (upper_y, xp_high, xp_high_cells)):
        # each end dummy's pad goes on the side away from its diffusions' bus
        away = {"XP": "top" if xp_y < row_y else "bottom", "XQ": "bottom" if xq_bus > row_y else "top"}
        ends = (away[mp_nets[0]], away[mp_nets[-1]])
        items = ["c", (MP[1], ends[0]), "c"]
        for _ in range(MIRROR_GATES - 2):
            items += [(MP[1], "top"), "c"]
        items += [(MP[1], ends[1]), "c"]
        mp, mp_gates, mp_end = d.strip(pm_x, row_y, MP[0], items, "plvt", mp_nets)
        for cx, net in zip(mp, mp_nets):
            if net == "XP":
                d.vwire(LI, cx, row_y + (0.1 if xp_y < row_y else MP[0] - 0.1), xp_y, 0.17)
                d.via(cx, xp_y, LI, MET1)
                xp_cells.append(cx)
            else:
                d.vwire(LI, cx, row_y + (MP[0] - 0.1 if xq_bus > row_y else 0.1), xq_bus, 0.17)
                d.via(cx, xq_bus, LI, MET1)
                xq_cells.append(cx)
        vb_y = mp_gates[1][1]
        for gx, gy in mp_gates[1:-1]:
            d.via(gx, gy, LI, MET1)
        d.hwire(MET1, mp_gates[1][0], RAILS["VB"][0], vb_y, 0.2)
        d.via(RAILS["VB"][0], vb_y, MET1, MET2)
        for (gx, gy), tap_x in ((mp_gates[0], left_tap), (mp_gates[-1], right_tap)):
            if gy < lower_y:
                # below the well's tap, so the pad comes up on met1
                d.via(gx, gy, LI, MET1)
                d.hwire(MET1, gx, tap_x, gy, 0.2)
                d.vwire(MET1, tap_x, gy, lower_y + 0.4, 0.2)
                d.via(tap_x, lower_y + 0.4, LI, MET1)
            else:
                d.hwire(LI, tap_x, gx, gy, 0.17)

    # Ml row with the cascode at its left: VO over to the spine, XQ down to its bus on met2
    mpc, mpc_gates, _ = d.strip(pm_x, ml_y, MPC[0], ["c", (MPC[1], "top"), "c"], "p", ["VO", "XQ"])
    cascode_vo = ml_y + 0.5
    d.via(mpc[0], cascode_vo, LI, MET1)
    d.hwire(MET1, vo_x, mpc[0], cascode_vo, 0.2)
    d.via(vo_x, cascode_vo, MET1, MET2)
    d.via(mpc[1], ml_y + 1.5, LI, MET2)
    d.vwire(MET2, mpc[1], xq_bus, ml_y + 1.5, 0.2)
    d.via(mpc[1], xq_bus, MET1, MET2)
    xq_cells.append(mpc[1])
    d.hwire(MET1, min(xq_cells), max(xq_cells), xq_bus, 0.2)

    items = ["c"]
    for _ in range(ML_UNITS):
        items += [(ML[1], "top"), "c"]
    ml, ml_gates, ml_end = d.strip(3.6, ml_y, ML[0], items, "p", ["XP", "VDD"] * ML_UNITS)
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
    for gx, gy in mpc_gates + ml_gates:
        d.via(gx, gy, LI, MET1)
    d.hwire(MET1, mpc_gates[0][0], RAILS["VC"][0], vc_bus, 0.2)
    d.via(RAILS["VC"][0], vc_bus, MET1, MET2)

    # well tap on VDD
    tap_right = WELL_RIGHT
    d.tap(1.8, ntap_y - 0.205, tap_right, ntap_y + 0.205, "n", "VDD")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)

    # Mb strip above the tap: the unit in the middle, VDD diffusions on its left and VS on its right.
    # The dummies' gates go down to the tap; Mb's gate joins its VS drain above.
    mb_y = ntap_y + 0.205 + 0.9
    items = ["c"]
    for index in range(MIRROR_GATES):
        items += [(MP[1], "top" if index == MB_POSITION else "bottom"), "c"]
    mb_nets = ["VDD"] * (MB_POSITION + 1) + ["VS"] * (MIRROR_GATES - MB_POSITION)
    mb, mb_gates, mb_end = d.strip(pm_x, mb_y, MP[0], items, "plvt", mb_nets)
    vs_bus = mb_y + MP[0] + 0.9
    for cx, net in zip(mb, mb_nets):
        if net == "VDD":
            d.vwire(LI, cx, mb_y + 0.1, ntap_y, 0.17)
        else:
            d.vwire(LI, cx, mb_y + MP[0] - 0.1, vs_bus, 0.17)
            d.via(cx, vs_bus, LI, MET1)
    for index, (gx, gy) in enumerate(mb_gates):
        if index != MB_POSITION:
            d.vwire(LI, gx, gy, ntap_y, 0.17)
    gx, gy = mb_gates[MB_POSITION]
    d.hwire(LI, gx, mb[MB_POSITION + 1], gy, 0.17)
    vs_cells = mb[MB_POSITION + 1:]
    d.hwire(MET1, vs_cells[0], max(vs_cells[-1], RAILS["VS"][0]), vs_bus, 0.2)
    d.via(RAILS["VS"][0], vs_bus, MET1, MET2)
    d.well(left_tap - 0.205, lower_y, tap_right, mb_y + MP[0], "VDD")

    # GATE HOLD CAPACITOR
    # Two nfet fingers from GAD to VSS above the VDD well. On a falling VO the replica turns off and
    # only its sink discharges GAD, so the pair's gates lag VO and the pair does not open faster
    # falling than rising.
    hold_y = vs_bus + 0.6
    items = ["c"]
    for _ in range(MCG_FINGERS):
        items += [(MCG[1], "top"), "c"]
    hold, hold_gates, _ = d.strip(3.0, hold_y, MCG[0], items, "n", ["VSS"] * (MCG_FINGERS + 1))
    for cx in hold:
        d.via(cx, hold_y + MCG[0] / 2, LI, MET1)
    d.hwire(MET1, hold[0], RAILS["VSS"][0], hold_y + MCG[0] / 2, 0.2)
    d.via(RAILS["VSS"][0], hold_y + MCG[0] / 2, MET1, MET2)
    pad_y = hold_gates[0][1]
    d.hwire(LI, hold_gates[0][0], hold_gates[-1][0], pad_y, 0.17)
    d.via(hold_gates[-1][0], pad_y, LI, MET2)
    d.hwire(MET2, hold_gates[-1][0], gad_x, pad_y, 0.2)
    d.vwire(MET2, gad_x, comb_y, pad_y, 0.2)

    # MIM GRID
    # Every top plate is on VFB. Cf's plate carries VO, so no VO wiring runs beside a VFB plate, and
    # the VFB spine reaches Cf's top plates through an island of met3 left of the column. Every Ca
    # top plate has exactly one met4 link, so a lost link shows in LVS.
    plate = GRID_PLATE
    cf_rows = [GRID_Y + row * MIM_PITCH for row in range(CF_UNITS)]
    cf_top = cf_rows[-1] + MIM_UNIT
    for index, uy in enumerate(cf_rows):
        d.mim(CF_X, uy, MIM_UNIT, MIM_UNIT, bottom=False)
        if index:
            link(d, (CF_X, cf_rows[index - 1]), (CF_X, uy))
    d.rect(MET3, CF_X - plate, GRID_Y - plate, CF_X + MIM_UNIT + plate, cf_top + plate)

    d.via(vfb_x, gate_y, MET1, MET4)
    d.hwire(MET4, vfb_x, CF_X + 0.25, gate_y, 0.5)
    d.vwire(MET2, vfb_x, gate_y, mw_y, 0.2)
    tab_y = cf_rows[3] + MIM_UNIT / 2
    d.rect(MET3, vo_x - 0.3, tab_y - 0.3, CF_X, tab_y + 0.3)
    d.via(vo_x, tab_y, MET2, MET3)
    d.vwire(MET2, vo_x, vo_bus, cascode_vo, 0.2)

    # VFB bus above Cf, to Ct and to the root of the Ca tree
    bus_y = cf_top + 0.3
    root_x, root_y = ca_position(*CA_ROOT)
    ct_y = cf_top + GROUP_GAP
    d.rect(MET4, CF_X + 0.75, cf_top - 0.3, CF_X + 1.75, bus_y)
    d.rect(MET4, CF_X, bus_y, root_x + 1.75, ct_y + 0.3)

    # Ct above Cf, its plate out to the CTB pin
    d.mim(CF_X, ct_y, MIM_UNIT, MIM_UNIT, plate=plate)
    ctb_y = ct_y + MIM_UNIT / 2
    d.rect(MET3, PIN_EDGE, ctb_y - 0.4, CF_X, ctb_y + 0.4)

    # Ca units and their links
    for unit, (here, parent) in enumerate(ca_spots()):
        ux, uy = ca_position(*here)
        d.mim(ux, uy, MIM_UNIT, MIM_UNIT, bottom=False)
        if parent:
            link(d, (ux, uy), ca_position(*parent))
    plate_x1 = CA_X + (CA_COLUMNS - 1) * MIM_PITCH + MIM_UNIT + plate
    plate_y1 = GRID_Y + (CA_ROWS - 1) * MIM_PITCH + MIM_UNIT + plate
    d.rect(MET3, CA_X - plate, GRID_Y - plate, plate_x1, plate_y1)
    for row in range(CA_ROWS - 1):
        d.via(RAILS["VSS"][0], GRID_Y + row * MIM_PITCH + MIM_UNIT + MIM_GAP / 2, MET2, MET3)

    # SHIELD
    # All on VSS. The Ca plate on met3 lies between met5 and the mirror's VB gates, so a VDD band here
    # would not reach VB and would only couple the Ca top plates on VFB to VDD.
    d.shield("VSS", 0, RECEPTOR_HEIGHT)

    # VSS tie on a bridge from the Ca plate to the plate of the cell above
    d.rect(MET3, VSS_TIE_X - 0.3, plate_y1 - 0.01, VSS_TIE_X + 0.3, RECEPTOR_HEIGHT + GRID_Y - plate)
    d.box(VIA3, VSS_TIE_X, RECEPTOR_HEIGHT - 0.3, 0.2, 0.2)
    d.box(MET4, VSS_TIE_X, RECEPTOR_HEIGHT, 1.2, 1.2)
    d.box(VIA4, VSS_TIE_X, RECEPTOR_HEIGHT, 0.8, 0.8)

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
    d.tap(1.0, tap_y - 0.205, right, tap_y + 0.205, "p", "VSS")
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
    mfs, mfs_gates, mfs_end = d.strip(1.0, mfs_y, MFS[0], chain([MFS[1]] * MFS_UNITS, pad="top"), "n",
                                      ["VSS", "NF2", "NF1", "GF"])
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
    fl, fl_gates, fl_end = d.strip(pair_x - MTB[1] - 2 * SD, low_y, MF[0], lower_items, "p", ["VS", "VB", "MIDF"])
    fu, fu_gates, _ = d.strip(pair_x - MFR[1] - 2 * SD, high_y, MF[0], upper_items, "p", ["GF", "VS", "MIDF"])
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
    d.tap(1.0, ftap_y - 0.205, WELL_RIGHT, ftap_y + 0.205, "n", FILTER_WELL)
    d.via(RAILS[FILTER_WELL][0], ftap_y, LI, MET2)
    d.well(1.0, low_y, WELL_RIGHT, ftap_y + 0.205, FILTER_WELL)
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
        found, gates, _ = d.strip(1.0, cy0 + row * pitch, MC[0], items, "p", CLAMP_NETS[row])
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
    mtp, mtp_gates, mtp_end = d.strip(mtp_x, mtp_y, MTP[0], ["c", (MTP[1], "bottom"), "c"], "p", ["VDD", "TEB"])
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

    d.tap(1.0, ntap_y - 0.205, WELL_RIGHT, ntap_y + 0.205, "n", "VDD")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)
    well_top = d.well(1.0, cy0, WELL_RIGHT, ntap_y + 0.205, "VDD")[1]

    # HOLD CAPACITOR Cb: VB below on met3, VDD above on met4
    cb_x, cb_y = 1.0, 1.2
    d.mim(cb_x, cb_y, CB_SIDE, CB_SIDE)
    ext_y = 3.0
    d.hwire(MET3, cb_x + CB_SIDE, RAILS["VB"][0] + 0.25, ext_y, 0.6)
    d.via(RAILS["VB"][0], ext_y, MET2, MET3)
    top_y = cb_y + CB_SIDE * 0.75
    d.hwire(MET4, cb_x + CB_SIDE - 0.25, RAILS["VDD"][0], top_y, 0.5)
    d.via(RAILS["VDD"][0], top_y, MET2, MET4)

    d.box(MET4, RAILS["VDD"][0], top_y, 1.2, 1.2)
    d.box(VIA4, RAILS["VDD"][0], top_y, 0.8, 0.8)

    # SHIELD
    # All VDD; the gap to the dummy row's VSS lies in this cell's top margin, over bare substrate.
    height = max(cb_y + CB_SIDE + 1.04, well_top + SHIELD_GAP + 0.1)
    height = math.ceil(height / 0.2) * 0.2
    d.shield("VDD", 0, height - SHIELD_GAP)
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
    nd, _, n_end = d.strip(1.5, ny, MAS[0], items, "n", ["VSS"])
    comb_y = d.comb(1.5 + SD, n_end - SD, ny, "bottom", n_end + 0.45)
    for cx in nd:
        d.vwire(LI, cx, ny + 0.2, tap_y, 0.17)
    d.vwire(LI, n_end + 0.45, comb_y, tap_y, 0.17)

    # Mp units on VDD, gates joined above
    py = ny + MAS[0] + 1.3
    items = ["c"]
    for _ in range(MP_UNITS // 2):
        items += [(MP[1], None), "c"]
    pd, _, p_end = d.strip(1.8, py, MP[0], items, "plvt", ["VDD"])
    ntap_y = py + MP[0] + 0.9
    comb_y = d.comb(1.8 + SD, p_end - SD, py + MP[0], "top", p_end + 0.45)
    for cx in pd:
        d.vwire(LI, cx, py + 0.2, ntap_y, 0.17)
    d.vwire(LI, p_end + 0.45, comb_y, ntap_y, 0.17)
    d.tap(1.8, ntap_y - 0.205, WELL_RIGHT, ntap_y + 0.205, "n", "VDD")
    d.via(RAILS["VDD"][0], ntap_y, LI, MET2)
    d.well(1.8, py, WELL_RIGHT, ntap_y + 0.205, "VDD")

    # MIM units of the grid's shape in its columns, both plates on VSS
    my = GRID_Y
    columns = [CF_X] + [ca_position(column, 0)[0] for column in range(CA_COLUMNS)]
    rows = [my, my + MIM_PITCH]
    for row, uy in enumerate(rows):
        for index, ux in enumerate(columns):
            d.mim(ux, uy, MIM_UNIT, MIM_UNIT, bottom=False)
            if index:
                link(d, (columns[index - 1], uy), (ux, uy))
            elif row:
                link(d, (ux, rows[row - 1]), (ux, uy))
    plate_x1 = columns[-1] + MIM_UNIT + GRID_PLATE
    mim_top = rows[-1] + MIM_UNIT
    d.rect(MET3, CF_X - GRID_PLATE, my - GRID_PLATE, plate_x1, mim_top + GRID_PLATE)
    d.via(RAILS["VSS"][0], my + MIM_UNIT + MIM_GAP / 2, MET2, MET3)

    # top plates down to the plate, and the shield's tie, beside the last unit
    tie_y = my + MIM_UNIT / 2
    d.rect(MET4, plate_x1 - 0.65, tie_y - 0.6, plate_x1 + 1.3, tie_y + 0.6)
    d.rect(MET3, plate_x1 - 0.1, tie_y - 0.3, plate_x1 + 1.15, tie_y + 0.3)
    d.box(VIA3, plate_x1 + 0.9, tie_y, 0.2, 0.2)
    d.box(VIA4, plate_x1 + 0.6, tie_y, 0.8, 0.8)

    height = max(ntap_y + 0.205 + WELL_ENCLOSURE, mim_top + GRID_PLATE) + 0.7
    height = math.ceil(height / 0.2) * 0.2
    d.shield("VSS", 0, height)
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
    if len(ca_spots()) != CA_UNITS:
        problems.append("every Ca unit needs its spot in the grid")
    if not MAD[0] == MAR[0] == MW[0]:
        problems.append("Mad, its replica and Mw are drawn at one width")
    if not MF[0] == MFR[0] == MTB[0]:
        problems.append("the filter pair, its replica and the bypass are drawn at one width")
    if 1.0 + max(MTB[1], MFR[1]) + MF[1] + 3 * SD > WELL_RIGHT - 0.5:
        problems.append("the filter pair is drawn one device to a strip within the cell")
    if MB_UNITS != RECEPTORS:
        problems.append("one Mb unit is drawn in each receptor cell")
    if MIRROR_GATES != MP_UNITS // 2 + 2 or MB_POSITION != MIRROR_GATES // 2:
        problems.append("each mirror strip holds five units between end dummies, Mb in the middle of its own")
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
