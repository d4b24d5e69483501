import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import step_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "step_figures.py"


def second_order(t, zeta, frequency):
    """Unit step response of a second-order low-pass."""
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta**2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * wn * t) * np.sin(wd * t + phase) / math.sqrt(1 - zeta**2)


def synthetic(amplitude, zeta=0.5, frequency=1000.0, droop=50e-3, at=2e-3, ratio=1.2, base=0.6):
    time = np.linspace(0, at + 20e-3, 44001)
    after = np.clip(time - at, 0, None)
    response = second_order(after, zeta, frequency) * (np.exp(-after / droop) if droop else 1.0)
    sense = 1 if ratio > 1 else -1
    return time, base + sense * amplitude * np.where(time > at, response, 0.0)


def write_wave(path, time, *signals):
    names = ["time"] + [f"v(vo{index})" for index in range(len(signals))]
    rows = ["  ".join(names)] + ["  ".join(f"{value:.9e}" for value in row) for row in zip(time, *signals)]
    path.write_text("\n".join(rows) + "\n")


# OVERSHOOT AGAINST THE UNADAPTED LEVEL

def test_overshoot_read_through_droop():
    time, signal = synthetic(0.07, droop=50e-3)
    _, overshoot, _ = step_figures.step_figures(time, signal, 2e-3, 1.2)
    assert overshoot == pytest.approx(16.3, abs=1.0)


def test_overshoot_without_droop_reads_the_same():
    time, signal = synthetic(0.07, droop=None)
    _, overshoot, _ = step_figures.step_figures(time, signal, 2e-3, 1.2)
    assert overshoot == pytest.approx(16.3, abs=1.0)


def test_overshoot_of_a_damped_step_is_small():
    time, signal = synthetic(0.07, zeta=0.9, droop=50e-3)
    _, overshoot, _ = step_figures.step_figures(time, signal, 2e-3, 1.2)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.9 / math.sqrt(1 - 0.81)), abs=1.0)


# GAIN

def test_gain_of_known_step():
    time, signal = synthetic(0.4 * math.log(1.2), zeta=0.7, droop=50e-3)
    gain, _, _ = step_figures.step_figures(time, signal, 2e-3, 1.2)
    expected = 0.4 * float(second_order(np.array([5e-3]), 0.7, 1000.0)[0]) * math.exp(-5 / 50)
    assert gain == pytest.approx(expected, rel=0.01)


def test_gain_of_a_down_step_is_positive():
    time, signal = synthetic(0.4 * math.log(1.2), zeta=0.7, ratio=1 / 1.2)
    gain, overshoot, _ = step_figures.step_figures(time, signal, 2e-3, 1 / 1.2)
    expected = 0.4 * float(second_order(np.array([5e-3]), 0.7, 1000.0)[0]) * math.exp(-5 / 50)
    assert gain == pytest.approx(expected, rel=0.01)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.7 / math.sqrt(0.51)), abs=1.0)


def test_output_moving_the_wrong_way_is_refused():
    time, signal = synthetic(0.05, zeta=0.7)
    with pytest.raises(step_figures.MeasureError):
        step_figures.step_figures(time, signal, 2e-3, 1 / 1.2)


def test_step_time_off_by_the_window_is_refused():
    time, signal = synthetic(0.05, zeta=0.7, at=2e-3)
    with pytest.raises(step_figures.MeasureError):
        step_figures.step_figures(time, signal, 15e-3, 1.2)


# RIPPLE

def test_ripple_about_the_chord():
    time, signal = synthetic(0.07, zeta=0.7)
    ripple = 0.005 * np.sin(2 * math.pi * 10e3 * time)
    _, _, clean = step_figures.step_figures(time, signal, 2e-3, 1.2)
    _, _, rippled = step_figures.step_figures(time, signal + ripple, 2e-3, 1.2)
    assert clean < 0.5
    assert rippled == pytest.approx(10.0, rel=0.05)


# FILES

def test_command_prints_each_column(tmp_path):
    time, first = synthetic(0.07, zeta=0.7)
    _, second = synthetic(0.035, zeta=0.7)
    wave = tmp_path / "steps.dat"
    write_wave(wave, time, first, second)
    done = subprocess.run([sys.executable, str(TOOL), str(wave), "--steps", "2e-3:1.2"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    gains = [float(line.split("=")[1]) for line in done.stdout.split("\n") if line.startswith("gain_v_per_efold")]
    assert len(gains) == 2
    assert gains[0] == pytest.approx(2 * gains[1], rel=0.01)


def test_falling_first_step_reads_its_gain_per_efold():
    # 0.3 V/e-fold down at 2 ms by a ratio of 0.8, then back up by 1.25 at 40 ms
    time = np.linspace(0, 54e-3, 54001)
    fall = 0.3 * math.log(0.8)
    signal = 0.7 + np.where(time > 2e-3, fall, 0.0) - np.where(time > 40e-3, fall, 0.0)
    signal = signal + 1e-3 * np.exp(-time / 30e-3)
    first, _, _ = step_figures.step_figures(time, signal, 2e-3, 0.8)
    back, _, _ = step_figures.step_figures(time, signal, 40e-3, 1.25)
    assert fall < 0
    assert first == pytest.approx(0.3, rel=0.02)
    assert back == pytest.approx(0.3, rel=0.02)


def test_falling_step_read_as_a_rise_is_refused():
    time, signal = synthetic(0.3 * math.log(1.25), zeta=0.7, ratio=0.8)
    with pytest.raises(step_figures.MeasureError):
        step_figures.step_figures(time, signal, 2e-3, 1.25)


def runs_command(tmp_path, *runs):
    return subprocess.run([sys.executable, str(TOOL)] + [word for run in runs for word in ("--run", run)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_runs_print_every_file_in_order(tmp_path):
    time, down = synthetic(0.3 * math.log(1.25), zeta=0.7, ratio=0.8)
    _, up = synthetic(0.4 * math.log(1.2), zeta=0.7, ratio=1.2)
    write_wave(tmp_path / "fall.dat", time, down)
    write_wave(tmp_path / "rise.dat", time, up)
    for order in (("fall.dat@2e-3:0.8", "rise.dat@2e-3:1.2"), ("rise.dat@2e-3:1.2", "fall.dat@2e-3:0.8")):
        done = runs_command(tmp_path, *order)
        assert done.returncode == 0, done.stderr
        gains = [float(line.split("=")[1]) for line in done.stdout.split("\n") if line.startswith("gain_v_per_efold")]
        assert len(gains) == 2
        expected = {"fall.dat@2e-3:0.8": 0.3 * math.log(1.25) / math.log(1.25),
                    "rise.dat@2e-3:1.2": 0.4}
        scale = float(second_order(np.array([5e-3]), 0.7, 1000.0)[0]) * math.exp(-5 / 50)
        assert gains == pytest.approx([expected[run] * scale for run in order], rel=0.01)


def test_runs_with_one_missing_or_garbled_file_print_nothing(tmp_path):
    time, up = synthetic(0.07, zeta=0.7)
    write_wave(tmp_path / "rise.dat", time, up)
    (tmp_path / "garbled.dat").write_text((CASES / "garbled_steps.dat").read_text())
    for bad in ("none.dat@2e-3:0.8", "garbled.dat@2e-3:0.8", "rise.dat", "@2e-3:1.2"):
        done = runs_command(tmp_path, "rise.dat@2e-3:1.2", bad)
        assert done.returncode != 0
        assert "gain_v_per_efold" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.dat"), "--steps", "2e-3:1.2"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_v_per_efold" not in done.stdout


def test_garbled_file_fails():
    done = subprocess.run([sys.executable, str(TOOL), str(CASES / "garbled_steps.dat"), "--steps", "2e-3:1.2"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_v_per_efold" not in done.stdout


def test_missing_column_fails(tmp_path):
    time, first = synthetic(0.07, zeta=0.7)
    wave = tmp_path / "steps.dat"
    write_wave(wave, time, first)
    done = subprocess.run([sys.executable, str(TOOL), str(wave), "--steps", "2e-3:1.2", "--columns", "v(vo3)"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_bad_step_list_fails(tmp_path):
    time, first = synthetic(0.07, zeta=0.7)
    wave = tmp_path / "steps.dat"
    write_wave(wave, time, first)
    done = subprocess.run([sys.executable, str(TOOL), str(wave), "--steps", "2e-3"], capture_output=True, text=True)
    assert done.returncode != 0
