#!/usr/bin/env python3
"""Transient gain, overshoot and ripple of receptor outputs after light steps."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

GAIN_AT = 5e-3  # s after the step
RIPPLE_FROM = 4e-3
RIPPLE_TO = 5e-3
FIT_FROM = 5e-3  # adaptation decay fitted here, ringing is over by then
FIT_TO = 12e-3
BASELINE = 0.5e-3


class MeasureError(Exception):
    pass


def read_waves(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames. The first
    column must be the named scale (None takes any), rising through the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or (scale is not None and names[0] != scale):
        raise MeasureError(f"{path}: first line is not a header starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    return names, data


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than 5 points")
    return time[inside], signal[inside]


def step_gain(time, signal, at, ratio):
    """Transient gain in V per e-fold GAIN_AT after a light step by ratio at time at, and the
    level before the step."""
    if ratio <= 0 or ratio == 1:
        raise MeasureError(f"step ratio {ratio} is not a change of light")
    _, before = window(time, signal, at - BASELINE, at)
    base = float(np.mean(before))
    return (value_at(time, signal, at + GAIN_AT) - base) / math.log(ratio), base


def step_figures(time, signal, at, ratio):
    """Gain in V per e-fold, overshoot in % and ripple in mV for a light step by ratio at time at."""
    gain, base = step_gain(time, signal, at, ratio)
    sense = 1.0 if ratio > 1 else -1.0

    # Adaptation envelope, extrapolated back over the ringing
    fit_time, fit_signal = window(time, signal, at + FIT_FROM, at + FIT_TO)
    excursion = sense * (fit_signal - base)
    if np.any(excursion <= 0):
        raise MeasureError(f"step at {at:g} s: the output is not above its old level in the fit window")
    slope, intercept = np.polyfit(fit_time - at, np.log(excursion), 1)
    rise_time, rise_signal = window(time, signal, at, at + FIT_FROM)
    envelope = np.exp(intercept + slope * (rise_time - at))
    overshoot = 100.0 * (float(np.max(sense * (rise_signal - base) / envelope)) - 1.0)

    # Ripple about the chord of its window
    ripple_time, ripple_signal = window(time, signal, at + RIPPLE_FROM, at + RIPPLE_TO)
    chord = np.interp(ripple_time, [ripple_time[0], ripple_time[-1]], [ripple_signal[0], ripple_signal[-1]])
    ripple = 1e3 * float(np.ptp(ripple_signal - chord))
    return gain, overshoot, ripple


def parse_steps(text):
    steps = []
    for part in text.split(","):
        try:
            at, ratio = part.split(":")
            steps.append((float(at), float(ratio)))
        except ValueError:
            raise MeasureError(f"step {part!r} is not TIME:RATIO") from None
    return steps


def parse_run(text, folder):
    """A wave file in folder and its light steps, from FILE@TIME:RATIO,..."""
    name, separator, steps = text.partition("@")
    if not separator or not name:
        raise MeasureError(f"run {text!r} is not FILE@TIME:RATIO,...")
    return Path(folder) / name, parse_steps(steps)


def run_figures(wave, steps, columns):
    """Lines of figures for every step in the wave file, step by step, column by column."""
    names, data = read_waves(wave)
    wanted = columns or names[1:]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{wave}: no column {', '.join(missing)}")
    lines = []
    for at, ratio in steps:
        for name in wanted:
            gain, overshoot, ripple = step_figures(data[:, 0], data[:, names.index(name)], at, ratio)
            lines += [f"gain_v_per_efold = {gain:.6g}", f"overshoot_pct = {overshoot:.6g}", f"ripple_mv = {ripple:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file for --steps; default $SIGNOFF_DIR/steps.dat", nargs="?")
    parser.add_argument("--steps", help="TIME:RATIO,... light steps in the wave file")
    parser.add_argument("--run", action="append", default=[],
                        help="FILE@TIME:RATIO,... a wave file in $SIGNOFF_DIR and its steps; may be repeated")
    parser.add_argument("--columns", default="", help="vectors to measure, e.g. v(vo0),v(vo1); default all but time")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = [name for name in args.columns.split(",") if name]
    try:
        if bool(args.steps) == bool(args.run) or (args.wave and args.run):
            raise MeasureError("give either --steps with one wave file or --run")
        if args.steps:
            runs = [(Path(args.wave) if args.wave else folder / "steps.dat", parse_steps(args.steps))]
        else:
            runs = [parse_run(text, folder) for text in args.run]
        lines = [line for wave, steps in runs for line in run_figures(wave, steps, columns)]
    except MeasureError as error:
        print(f"step_figures: {error}", file=sys.stderr)
        return 1

    # Nothing is printed unless every run was read
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
