import subprocess
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parents[1] / "flow" / "figures.tcl"


def run_tcl(tmp_path, call):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {{{FIGURES}}}\nputs [{call}]\n")
    return subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", "-threads", "1", str(script)],
                          capture_output=True, text=True, timeout=60)


def value(tmp_path, call):
    result = run_tcl(tmp_path, call)
    assert result.returncode == 0, result.stdout + result.stderr
    return float(result.stdout.split()[-1])


# SLACK OF A CORNER

def test_slack_is_the_hold_figure_of_a_known_run(tmp_path):
    assert value(tmp_path, "corner_slack 7.993 1.033") == pytest.approx(1.033, abs=1e-9)


@pytest.mark.parametrize("setup, hold", [(0.5, 2.0), (2.0, 0.5)])
def test_slack_takes_the_worse_in_either_order(tmp_path, setup, hold):
    assert value(tmp_path, f"corner_slack {setup} {hold}") == pytest.approx(0.5, abs=1e-9)


def test_negative_slack_keeps_its_sign(tmp_path):
    assert value(tmp_path, "corner_slack 3.0 -0.25") == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("setup, hold", [("{}", "0.4"), ("7.99ns", "0.4"), ("1e30", "0.4"),
                                         ("0.4", "-1e30"), ("NaN", "0.4")])
def test_missing_or_garbled_slack_fails(tmp_path, setup, hold):
    assert run_tcl(tmp_path, f"corner_slack {setup} {hold}").returncode != 0


# VIOLATION COUNT

def test_violations_add_up(tmp_path):
    assert value(tmp_path, "violation_total 2 0 1") == 3
    assert value(tmp_path, "violation_total 0 0 0") == 0


@pytest.mark.parametrize("counts", ["", "2 -1 0", "2 x 0", "1.5 0 0"])
def test_garbled_violation_count_fails(tmp_path, counts):
    assert run_tcl(tmp_path, f"violation_total {counts}").returncode != 0
