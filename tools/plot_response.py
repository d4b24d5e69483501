#!/usr/bin/env python3
"""Plot receptor 0's response to the first 20% step of each step-bench run at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from step_figures import MeasureError, read_waves  # noqa: E402

STEP_AT = 2e-3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the step bench's spec folder of a signoff sim, e.g. build/signoff/sulith.sim.step/spec/step")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = sorted(Path(args.runs).glob(f"{args.corner}_ibg_*"), key=lambda path: float(path.name.split("_ibg_")[1]))
    if not folders:
        print(f"plot_response: no {args.corner} runs in {args.runs}", file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for folder in folders:
        try:
            names, data = read_waves(folder / "all_rise.dat")
        except MeasureError as error:
            print(f"plot_response: {error}", file=sys.stderr)
            return 1
        time, output = data[:, 0], data[:, names.index("v(vo0)")]
        base = float(np.interp(STEP_AT, time, output))
        inside = (time >= STEP_AT - 1e-3) & (time <= STEP_AT + 30e-3)
        background = float(re.sub(r".*_ibg_", "", folder.name))
        axis.plot(1e3 * (time[inside] - STEP_AT), 1e3 * (output[inside] - base), label=f"{background:.0e} A")
    axis.set_xlabel("time after a 20% step of all eight receptors (ms)")
    axis.set_ylabel("VO0 change (mV)")
    axis.set_title(f"Receptor response, extracted core, {args.corner}, step bench", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="background", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
