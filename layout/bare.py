#!/usr/bin/env python3
"""Junction area of a drawn cell that no met5 covers, by layer and by net."""

import argparse
import re
import sys
from collections import defaultdict

import gdstk

JUNCTIONS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20)}
SHIELD = (72, 20)
NET = 1                      # GDS property written by layout/core.py
LIT = {"PD"}                 # the photodiode's own node, meant to see light
UNTAGGED = "untagged"


class BareError(Exception):
    pass


def net_of(polygon):
    value = polygon.get_gds_property(NET)
    if value is None:
        return UNTAGGED
    return value.strip("\x00 ") or UNTAGGED


def top_cell(library, name):
    if name:
        for cell in library.cells:
            if cell.name == name:
                return cell
        raise BareError(f"no cell {name}")
    tops = library.top_level()
    if len(tops) != 1:
        raise BareError(f"expected one top cell, found {len(tops)}")
    return tops[0]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def bare_areas(path, cell=None):
    """Returns {(layer name, net): (junction area, bare area)} in um2."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise BareError(f"cannot read {path}: {error}") from None
    top = top_cell(library, cell)

    shapes = defaultdict(list)
    shield = []
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key == SHIELD:
            shield.append(polygon)
        for name, layer in JUNCTIONS.items():
            if key == layer:
                shapes[name, net_of(polygon)].append(polygon)
    if not shield:
        raise BareError("no met5 in the cell")
    for name in JUNCTIONS:
        if not any(layer == name for layer, _ in shapes):
            raise BareError(f"no {name} in the cell")

    shield = gdstk.boolean(shield, [], "or")
    result = {}
    for (name, net), polygons in shapes.items():
        merged = gdstk.boolean(polygons, [], "or")
        result[name, net] = (area(merged), area(gdstk.boolean(merged, shield, "not")))
    return result


def figure_name(net):
    return re.sub(r"[^a-z0-9]+", "_", net.lower()).strip("_")


def report(areas):
    lines = []
    counted = {key: value for key, value in areas.items() if key[1] not in LIT}
    total = sum(bare for _, bare in counted.values())
    lines.append(f"bare_junction_um2 = {total:.4g}")
    lines.append(f"junction_um2 = {sum(full for full, _ in counted.values()):.6g}")
    for name in JUNCTIONS:
        bare = sum(value[1] for key, value in counted.items() if key[0] == name)
        lines.append(f"bare_{name}_um2 = {bare:.4g}")
    for net in sorted({net for _, net in counted}):
        bare = sum(value[1] for key, value in counted.items() if key[1] == net)
        lines.append(f"bare_net_{figure_name(net)}_um2 = {bare:.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args()
    try:
        lines = report(bare_areas(args.gds, args.cell))
    except BareError as error:
        sys.exit(f"bare.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
