import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import bare  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "layout" / "bare.py"
DIFF, TAP, NWELL, MET5 = (65, 20), (65, 44), (64, 20), (72, 20)


def rect(cell, layer, x0, y0, x1, y1, net=None):
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
    if net:
        shape.set_gds_property(bare.NET, net)
    cell.add(shape)


def write(path, draw):
    library = gdstk.Library()
    device = library.new_cell("device")
    top = library.new_cell("top")
    draw(device, top)
    if not device.polygons:
        library.remove(device)
    library.write_gds(str(path))
    return path


def figures(path):
    run = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def complete(top):
    """One shape on every layer the tool needs, all under met5."""
    rect(top, DIFF, 100, 0, 101, 1, "VSS")
    rect(top, TAP, 100, 2, 101, 3, "VSS")
    rect(top, NWELL, 99, 4, 102, 7, "VDD")
    rect(top, MET5, 98, -1, 103, 8)


# KNOWN AREAS

def test_half_covered_diffusion(tmp_path):
    def draw(device, top):
        complete(top)
        rect(top, DIFF, 0, 0, 4, 2, "VO")             # 8 um2, left half under met5
        rect(top, MET5, -1, -1, 2, 3)
    values = figures(write(tmp_path / "half.gds", draw))
    assert values["bare_junction_um2"] == pytest.approx(4.0, abs=1e-3)
    assert values["bare_diff_um2"] == pytest.approx(4.0, abs=1e-3)
    assert values["bare_nwell_um2"] == 0
    assert values["bare_net_vo_um2"] == pytest.approx(4.0, abs=1e-3)


def test_placed_cell_counts_every_placement(tmp_path):
    def draw(device, top):
        complete(top)
        rect(device, TAP, 0, 0, 1, 3, "VSS")         # 3 um2 bare in each of two placements
        top.add(gdstk.Reference(device, (10, 0)), gdstk.Reference(device, (20, 0)))
    values = figures(write(tmp_path / "placed.gds", draw))
    assert values["bare_tap_um2"] == pytest.approx(6.0, abs=1e-3)
    assert values["bare_net_vss_um2"] == pytest.approx(6.0, abs=1e-3)


def test_nets_split_both_ways(tmp_path):
    def draw(device, top):
        complete(top)
        rect(top, NWELL, 0, 0, 3, 1, "VO")            # 3 um2
        rect(top, NWELL, 0, 5, 1, 6, "VS")            # 1 um2
    values = figures(write(tmp_path / "nets.gds", draw))
    assert values["bare_net_vo_um2"] == pytest.approx(3.0, abs=1e-3)
    assert values["bare_net_vs_um2"] == pytest.approx(1.0, abs=1e-3)
    assert values["bare_junction_um2"] == pytest.approx(4.0, abs=1e-3)

    def swapped(device, top):
        complete(top)
        rect(top, NWELL, 0, 0, 1, 1, "VO")
        rect(top, NWELL, 0, 5, 3, 6, "VS")
    values = figures(write(tmp_path / "swapped.gds", swapped))
    assert values["bare_net_vo_um2"] == pytest.approx(1.0, abs=1e-3)
    assert values["bare_net_vs_um2"] == pytest.approx(3.0, abs=1e-3)


def test_overlapping_shapes_count_once_and_photodiode_is_left_out(tmp_path):
    def draw(device, top):
        complete(top)
        rect(top, DIFF, 0, 0, 2, 1, "VO")
        rect(top, DIFF, 1, 0, 3, 1, "VO")             # 3 um2 in all
        rect(top, DIFF, 10, 10, 20, 20, "PD")
        rect(top, DIFF, 30, 30, 31, 32)               # 2 um2, no net
    values = figures(write(tmp_path / "overlap.gds", draw))
    assert values["bare_net_vo_um2"] == pytest.approx(3.0, abs=1e-3)
    assert values["bare_net_untagged_um2"] == pytest.approx(2.0, abs=1e-3)
    assert values["bare_junction_um2"] == pytest.approx(5.0, abs=1e-3)
    assert "bare_net_pd_um2" not in values


def test_covered_reads_zero(tmp_path):
    def draw(device, top):
        complete(top)
        rect(top, DIFF, 0, 0, 4, 2, "VO")
        rect(top, NWELL, 0, 3, 4, 6, "VO")
        rect(top, MET5, -1, -1, 5, 7)
    values = figures(write(tmp_path / "covered.gds", draw))
    assert values["bare_junction_um2"] == 0
    assert values["junction_um2"] == pytest.approx(1 + 1 + 9 + 8 + 12, abs=1e-3)


# BROKEN INPUTS

def fails(path):
    run = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "bare_junction_um2" not in run.stdout
    return run.stderr


def test_missing_file_fails(tmp_path):
    assert "cannot read" in fails(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    fails(path)


def test_missing_shield_fails(tmp_path):
    def draw(device, top):
        rect(top, DIFF, 0, 0, 1, 1, "VO")
        rect(top, TAP, 0, 2, 1, 3, "VSS")
        rect(top, NWELL, 0, 4, 1, 5, "VO")
    assert "met5" in fails(write(tmp_path / "unshielded.gds", draw))


def test_missing_junction_layer_fails(tmp_path):
    def draw(device, top):
        rect(top, DIFF, 0, 0, 1, 1, "VO")
        rect(top, TAP, 0, 2, 1, 3, "VSS")
        rect(top, MET5, -1, -1, 2, 4)
    assert "nwell" in fails(write(tmp_path / "nowell.gds", draw))
