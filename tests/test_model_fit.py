import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import staircase  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = fit.BOLTZMANN_OVER_Q * 300.15


# TABLES AND LOGS

def test_table_reads_rows():
    table = fit.read_table(CASES / "model_table_good.dat", 3)
    assert table.shape == (10, 3)
    assert table[1, 2] == pytest.approx(2.6826e-10)


def test_table_garbled_fails():
    with pytest.raises(fit.MeasureError):
        fit.read_table(CASES / "model_table_garbled.dat", 3)


def test_table_wrong_columns_or_missing_fails():
    with pytest.raises(fit.MeasureError):
        fit.read_table(CASES / "model_table_good.dat", 4)
    with pytest.raises(fit.MeasureError):
        fit.read_table(CASES / "no_such_table.dat", 3)


def test_prints_read_by_name():
    values = fit.read_prints((CASES / "model_prints.log").read_text(), ["vo_fb", "from_fb"])
    assert values == {"vo_fb": pytest.approx(1.076574e-13), "from_fb": pytest.approx(1.248193e-12)}


def test_prints_missing_twice_or_garbled_fail():
    text = (CASES / "model_prints.log").read_text()
    with pytest.raises(fit.FitError):
        fit.read_prints(text, ["vo_fb", "bias_vs"])
    with pytest.raises(fit.FitError):
        fit.read_prints(text + "vo_fb = 2e-13\n", ["vo_fb"])
    with pytest.raises(fit.FitError):
        fit.read_prints(text.replace("1.076574e-13", "1.07x"), ["vo_fb"])


# FITS ON DATA WITH KNOWN PARAMETERS

def test_feedback_fit_recovers_its_parameters():
    known = (2e-7, 0.80, -0.1, 0.5)
    current = 1e-12 * 10 ** np.arange(0, 5.5, 0.25)
    vpd = np.full_like(current, 0.45)
    vs = np.full_like(current, 1.6)
    vfb = fit.gate_for_current(known, current, vpd, vs, UT)
    found, error = fit.fit_feedback(vfb, vpd, vs, current, UT)
    assert error < 1e-3
    assert found["kappa_fb"] == pytest.approx(0.80, rel=0.01)
    assert found["vt_fb"] == pytest.approx(0.5, abs=0.005)
    assert found["ispec_fb"] == pytest.approx(2e-7, rel=0.05)


def test_mirror_fit_recovers_ratio_floor_and_clamp():
    column = 8e-12 * 10 ** np.arange(0, 5.5, 0.25)
    floor = 2.5e-10
    vsg = np.array([bisect(lambda v: fit.diode_current((1e-6, 1.4, 0.35), v, UT) - (i + floor), 0.0, 1.5)
                    for i in column])
    ib = 1.25 * 1e-6 * fit.ekv((vsg - 0.35) / (1.4 * UT))
    load = ib / (1 + (ib / 1.3e-9) ** 2) ** 0.5
    found, error = fit.fit_mirror(column, vsg, load, UT)
    assert error < 1e-3
    assert found["k"] == pytest.approx(1.25, rel=0.02)
    assert found["ifloor"] == pytest.approx(floor, rel=0.05)
    assert found["iclamp"] == pytest.approx(1.3e-9, rel=0.02)
    assert found["n_b"] == pytest.approx(1.4, rel=0.02)


def bisect(function, low, high):
    for _ in range(100):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(high) > 0):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_amplifier_fit_is_a_straight_line():
    vpd = np.linspace(0.39, 0.46, 15)
    vo = np.linspace(0.6, 1.1, 15)
    load = 1e-14 * np.exp((vpd + vo / 400) / (1.6 * UT))
    found, error = fit.fit_amplifier(vpd, vo, load, 400, UT)
    assert found["n_n"] == pytest.approx(1.6, rel=1e-4)
    assert found["is_n"] == pytest.approx(1e-14, rel=1e-3)


def test_amplifier_gain_and_its_sign():
    vpd = np.linspace(0.400, 0.404, 201)
    vo = 0.7 - 400 * (vpd - 0.402)
    assert fit.amplifier_gain(vpd, vo, 0.7) == pytest.approx(400, rel=1e-6)
    assert fit.amplifier_gain(vpd[::-1], vo[::-1], 0.7) == pytest.approx(400, rel=1e-6)
    assert fit.amplifier_gain(vpd, 1.4 - vo, 0.7) == pytest.approx(-400, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.amplifier_gain(vpd, vo, 2.0)


def test_adaptive_fit_recovers_both_directions():
    known = (1.5e-11, fit.pinch_off(5e-14, 1.5e-11, UT), 2.5e-17, 0.034, 2e-16)
    v = np.linspace(-0.3, 0.35, 326)
    current = fit.adaptive_current(known, v, UT)
    found, error = fit.fit_adaptive(v, current, UT)
    model = fit.adaptive_current((found["ispec_ad"], found["vp_ad"], found["iw"], found["vw"], found["ij"]), v, UT)
    assert error < 0.01
    assert np.allclose(model, current, rtol=0.03, atol=1e-16)
    assert fit.adaptive_current(known, np.array([0.1]), UT)[0] == pytest.approx(5e-14 * (1 - math.exp(-0.1 / UT)), rel=0.05)


def test_filter_fit_recovers_its_curve():
    known = (1.4e-11, -0.15, 1e-16)
    v = np.linspace(-0.2, 0.2, 201)
    current = fit.filter_current(known, v, UT)
    found, error = fit.fit_filter(v, current, UT)
    model = fit.filter_current((found["ispec_f"], found["vp_f"], found["ij_f"]), v, UT)
    assert error < 0.01
    assert np.allclose(model, current, rtol=0.03, atol=1e-16)
    assert np.all(current[v < -0.05] < 0) and np.all(current[v > 0.01] > 0)


def test_headroom_fit_recovers_vsat():
    vsd = np.linspace(0, 1.1, 1101)
    current = 1.3e-9 * -np.expm1(-vsd / 0.04)
    found, error = fit.fit_headroom(vsd, current)
    assert error < 1e-3
    assert found["vsat_p"] == pytest.approx(0.04, rel=0.01)
    reversed_found, _ = fit.fit_headroom(vsd[::-1], current[::-1])
    assert reversed_found["vsat_p"] == pytest.approx(0.04, rel=0.01)


def test_headroom_fit_refuses_a_dead_load():
    vsd = np.linspace(0, 1.1, 111)
    with pytest.raises(fit.FitError):
        fit.fit_headroom(vsd, np.full_like(vsd, 1e-9))
    with pytest.raises(fit.FitError):
        fit.fit_headroom(vsd, -1e-9 * -np.expm1(-vsd / 0.04))


def test_replica_fit_recovers_its_parameters():
    known = (1.2e-12, 1.38, 0.433)
    vsg = np.linspace(0.373, 0.493, 121)
    found, error = fit.fit_replica(vsg, fit.replica_current(known, vsg, UT), UT)
    assert error < 1e-3
    assert found["isink_ad"] == pytest.approx(1.2e-12, rel=0.01)
    assert found["n_ad"] == pytest.approx(1.38, rel=0.01)
    assert found["vsg_ad"] == pytest.approx(0.433, abs=1e-4)
    flipped, _ = fit.fit_replica(vsg[::-1], fit.replica_current(known, vsg, UT)[::-1], UT)
    assert flipped["vsg_ad"] == pytest.approx(0.433, abs=1e-4)


def test_replica_sweep_that_never_crosses_its_sink_fails():
    vsg = np.linspace(0.373, 0.493, 121)
    with pytest.raises(fit.FitError):
        fit.fit_replica(vsg, np.full_like(vsg, 1e-12), UT)


# WIRING

def test_wires_of_the_drawn_receptors_known_answer():
    capacitors = fit.core_capacitors((CASES / "core_wires.spice").read_text())
    assert len(capacitors) == 13
    wires = fit.receptor_wires(capacitors, receptors=2)
    assert wires["cf"] == pytest.approx(1.5e-15)
    assert wires["cgv"] == pytest.approx(3e-15)
    assert wires["cgs"] == pytest.approx(2.5e-15)
    assert wires["cpd"] == pytest.approx(0.5e-15)
    assert wires["cfb"] == pytest.approx(60e-15)
    assert wires["cvo"] == pytest.approx(14e-15)
    assert wires["cm"] == 0 and wires["cpf"] == 0 and wires["cgf"] == 0


def test_spice_numbers():
    assert fit.spice_number("4.3e-15") == pytest.approx(4.3e-15)
    assert fit.spice_number("2fF") == pytest.approx(2e-15)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    assert fit.spice_number(".5p") == pytest.approx(0.5e-12)


def test_schematic_core_adds_no_wires():
    text = ".subckt core VDD VSS\nxr0 VDD VSS receptor\n.ends core\n"
    assert set(fit.receptor_wires(fit.core_capacitors(text)).values()) == {0.0}


def test_wires_missing_a_net_or_garbled_fail():
    text = (CASES / "core_wires.spice").read_text()
    with pytest.raises(fit.FitError):
        fit.receptor_wires(fit.core_capacitors(text), receptors=3)
    with pytest.raises(fit.FitError):
        fit.core_capacitors(text.replace("0.06p", "p0.06"))
    with pytest.raises(fit.FitError):
        fit.core_capacitors(text.replace("Cw9 VO0 VO1 4f", "Cw9 VO0 VO1"))


# STEP GAINS

def step_wave(first, second, at=(2e-3, 40e-3)):
    time = np.linspace(0, 54e-3, 5401)
    output = np.where(time > at[0], 0.7 + first, 0.7)
    output = np.where(time > at[1], 0.7 + first + second, output)
    return time, np.column_stack([output, 0.7 + 2 * (output - 0.7)])


def test_step_gains_known_answer():
    rise = 0.4 * math.log(1.2)
    time, outputs = step_wave(rise, -rise)
    gains = fit.step_gains(time, outputs, fit.STEPS["rise"])
    assert gains[0] == pytest.approx([0.4, 0.8], rel=1e-6)
    assert gains[1] == pytest.approx([0.4, 0.8], rel=1e-6)


def test_falling_first_gain_is_positive_per_efold():
    fall = 0.3 * math.log(0.8)
    time, outputs = step_wave(fall, -fall)
    gains = fit.step_gains(time, outputs, fit.STEPS["fall"])
    assert fall < 0
    assert gains[0] == pytest.approx([0.3, 0.6], rel=1e-6)
    assert gains[1] == pytest.approx([0.3, 0.6], rel=1e-6)


def test_step_gain_of_a_wrong_sign_is_negative():
    time, outputs = step_wave(-0.05, 0.05)
    assert np.all(fit.step_gains(time, outputs, fit.STEPS["rise"]) < 0)
    time, outputs = step_wave(0.05, -0.05)
    assert np.all(fit.step_gains(time, outputs, fit.STEPS["fall"]) < 0)


def test_step_gain_is_the_step_benchs():
    time, outputs = step_wave(-0.05, 0.05)
    assert fit.step_gains(time, outputs, fit.STEPS["fall"])[0, 0] == pytest.approx(
        fit.step_gain(time, outputs[:, 0], 2e-3, 0.8)[0])


def test_step_outside_the_run_fails():
    time, outputs = step_wave(0.05, -0.05)
    with pytest.raises(fit.MeasureError):
        fit.step_gains(time[:4000], outputs[:4000], fit.STEPS["rise"])


def test_worst_error_in_both_orders():
    assert fit.worst_error_pct([0.40, 0.55], [0.40, 0.50]) == pytest.approx(10.0)
    assert fit.worst_error_pct([0.55, 0.40], [0.50, 0.40]) == pytest.approx(10.0)
    assert fit.worst_error_pct([0.36, 0.40], [0.40, 0.40]) == pytest.approx(10.0)


def test_worst_error_refuses_bad_input():
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([0.4], [0.4, 0.4])
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([0.4], [0.0])
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([], [])


# STAIRCASE

def test_staircase_schedule_and_light():
    events, edges, starts, stop = staircase.schedule()
    assert len(starts) == len(staircase.BACKGROUNDS) == 6
    assert len(edges) == 2 * staircase.CYCLES * 6
    pwl = [float(word) for word in staircase.light_pwl(events, stop).split()]
    times = pwl[0::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert max(pwl[1::2]) == pytest.approx(1.2e-7 * 1e9)


def test_staircase_level_gains_known_answer():
    events, edges, starts, stop = staircase.schedule()
    time = np.arange(0, stop, 1e-4)
    light = np.array([events[max(i for i, (t, _) in enumerate(events) if t < now or i == 0)][1] for now in time[::50]])
    output = np.repeat(0.4 * np.log(light), 50)[:time.size]
    rows = staircase.level_gains(time, output, edges, starts)
    for background, adapted, rising, falling in rows:
        assert rising == pytest.approx(0.4, rel=0.01)
        assert falling == pytest.approx(0.4, rel=0.01)
        assert adapted == pytest.approx(0.4 * math.log(background), rel=1e-3)
