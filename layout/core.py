#!/usr/bin/env python3
"""Layout of the Sulith core: eight receptor cells at one pitch and the shared bias block."""

import argparse
import math
from pathlib import Path

import gdstk

# RECEPTOR SIZES (spice/receptor.sp)
MFB = (0.84, 1.0)            # w, l
MN = (1.0, 8.0)
MCM = (4.0, 0.5)             # Cm, an nfet with drain and source on VO
MP = (2.0, 4.0)              # lvt unit, shared with Mb
MP_UNITS = 6
ML = (2.0, 8.0)
ML_UNITS = 3
MAD = (0.42, 18.0)
MAD_UNITS = 4                # in series, half on each side of MID
MAR = (0.42, 2.0)
MAS = (0.42, 8.0)
MW = (0.42, 8.0)
MAD_VFB_WELL = "VO"          # well of the VFB-end device of Mad
CF_SIDE, CF_UNITS = 5.0, 1
CA_SIDE, CA_UNITS = 18.3, 1  # Ca becomes units of Cf's side once the schematic has them
CT_SIDE = 2.0

# BIAS SIZES (spice/bias.sp)
MB_UNITS = 8                 # one in each receptor cell
MFLOOR = (8.0, 0.5)
MFLOOR_UNITS = 3
MF = (0.42, 12.8)
MFR = (0.42, 4.0)
MFS = (0.42, 8.0)
MFS_UNITS = 3
MTB = (0.42, 2.0)
MTI = (0.42, 0.5)
MTP = (0.42, 0.5)
FILTER_WELL = "VDD"          # well of the filter pair, its replica and the bypass
MC = (2.0, 8.0)
MC_UNITS = 8
MI = (16.0, 0.15)
CB_SIDE = 22.0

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
        contact), a gate is (length, pad) with pad "top", "bottom" or None. Returns the contact
        x of each diffusion (None if uncontacted) and, for each gate, its centre x and pad y.
        """
        cursor = x
        diffusions, gates = [], []
        for item in items:
            if isinstance(item, str):
                length = SD if item == "c" else GAP
                diffusions.append((cursor + length / 2) if item == "c" else None)
                cursor += length
            else:
                length, pad = item
                gates.append((cursor, cursor + length, pad))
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
        for g0, g1, pad in gates:
            self.rect(POLY, g0, y - ENDCAP, g1, y + width + ENDCAP)
            cx = (g0 + g1) / 2
            pad_y = None
            if pad:
                sign = 1 if pad == "top" else -1
                edge = y + width if pad == "top" else y
                pad_y = edge + sign * (0.25 + CONT / 2)
                half = max((g1 - g0) / 2, 0.165)
                self.rect(POLY, cx - half, edge, cx + half, pad_y + sign * (CONT / 2 + 0.08))
                self.box(LICON, cx, pad_y, CONT, CONT)
                self.box(NPC, cx, pad_y, CONT + 0.2, CONT + 0.2)
                self.box(LI, cx, pad_y, 0.33, 0.33)
            pads.append((cx, pad_y))
        return diffusions, pads, cursor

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
    def mim(self, x, y, side_x, side_y, bottom=True):
        """cap_mim_m3_1 with its lower left corner at (x, y); the top plate on met4 through via3."""
        self.rect(CAPM, x, y, x + side_x, y + side_y)
        if bottom:
            self.rect(MET3, x - CAPM_BOTTOM, y - CAPM_BOTTOM, x + side_x + CAPM_BOTTOM, y + side_y + CAPM_BOTTOM)
        self.rect(MET4, x, y, x + side_x, y + side_y)
        columns = max(1, int((side_x - 0.6) / VIA3_PITCH) + 1)
        rows = max(1, int((side_y - 0.6) / VIA3_PITCH) + 1)
        for column in range(columns):
            for row in range(rows):
                cx = x + side_x / 2 + (column - (columns - 1) / 2) * VIA3_PITCH
                cy = y + side_y / 2 + (row - (rows - 1) / 2) * VIA3_PITCH
                self.box(VIA3, cx, cy, 0.2, 0.2)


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


def main():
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


if __name__ == "__main__":
    main()
