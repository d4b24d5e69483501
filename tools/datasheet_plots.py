#!/usr/bin/env python3
"""Typical curves of the datasheet from sign-off and signoff sim runs."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from step_figures import MeasureError, read_waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def gain_against_background(values, out):
    """Every transient_gain value of a sign-off run's values.csv, by corner and background."""
    points = {corner: [] for corner in CORNERS}
    with open(values, newline="") as file:
        for row in csv.DictReader(file):
            if row["row"] != "transient_gain":
                continue
            corner, _, background = row["where"].partition(" ibg=")
            points[corner].append((float(background), float(row["value"])))
    if not all(points.values()):
        raise MeasureError(f"{values}: no transient_gain values for every corner")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        background, gain = np.array(points[corner]).T
        axis.semilogx(background, gain, "o", markersize=3, color=COLOURS[corner], label=corner)
    axis.axhspan(0.25, 0.6, color="0.92", zorder=0)
    axis.set_xlabel("background photocurrent (A)")
    axis.set_ylabel("transient gain (V/e-fold)")
    axis.set_ylim(0.2, 0.65)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def frequency_response(runs, out):
    """Receptor 0's response to light modulated on it alone, at 10 pA, from each corner's ac run."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        path = Path(runs) / corner / "spec" / "ac" / corner / "response_one.dat"
        names, data = read_waves(path, scale="frequency")
        if names != ["frequency", "gain_db"]:
            raise MeasureError(f"{path}: columns {names}, not frequency gain_db")
        axis.loglog(data[:, 0], 10 ** (data[:, 1] / 20), color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VO per e-fold of light (V)")
    axis.set_xlim(1, 1e5)
    axis.set_ylim(1e-3, 1)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def test_step(runs, out):
    """AOUT through the test sequence at each corner, with receptor 0's TSTEP step."""
    plt = pyplot()
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100, gridspec_kw={"width_ratios": [2, 1]})
    for corner in CORNERS:
        path = Path(runs) / corner / "spec" / "testmode" / corner / "testmode.dat"
        names, data = read_waves(path)
        time, aout = data[:, 0] * 1e3, data[:, names.index("v(aout)")]
        whole.plot(time, aout, linewidth=0.6, color=COLOURS[corner], label=corner)
        window = (time > 100.5) & (time < 103.5)
        zoom.plot(time[window], aout[window], linewidth=0.8, color=COLOURS[corner])
    whole.set_xlim(95, 125)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("AOUT (V)")
    whole.legend(fontsize=8)
    zoom.set_xlabel("time (ms)")
    for axis in (whole, zoom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of signoff run signoff/sulith.toml")
    parser.add_argument("--runs", required=True, help="folder of the ac and testmode runs, one sub-folder per corner")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        gain_against_background(args.values, out / "gain_background.png")
        frequency_response(args.runs, out / "frequency_response.png")
        test_step(args.runs, out / "test_step.png")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
