#!/usr/bin/env python3
"""Parameters of the receptor model from block runs, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from step_figures import MeasureError, read_waves, step_gain  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
OSDI = ROOT / "build" / "model" / "receptor.osdi"
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
# The step bench's steps, each pair from its own operating point
STEPS = {"fall": [(2e-3, 0.8), (40e-3, 1.25)], "rise": [(2e-3, 1.2), (40e-3, 1 / 1.2)]}
SCENES = ["mixed", "uniform"]
LIGHT_ROW = 4                       # 10 pA in dc_light's sweep, 1 pA x 10^(row/4)
OTHERS = 7                          # receptors that a sink on VS stands for in the block runs


class FitError(MeasureError):
    pass


# TABLES AND LOGS

def read_table(path, columns):
    """An ngspice wrdata file of exactly this many columns, the first its scale."""
    names, data = read_waves(path, scale=None)
    if len(names) != columns:
        raise FitError(f"{path}: {len(names)} columns, {columns} expected")
    return data


def read_prints(text, names):
    """Values of 'name = number' lines that ngspice's print wrote; each name exactly once."""
    values = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise FitError(f"{match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)}: '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError("not printed: " + ", ".join(missing))
    return values


# FITTING

def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt on a residual vector, numerical Jacobian."""
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(1.0, abs(x[index]))
            shifted = x.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + delta
            try:
                r_trial = residual(trial)
                cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else math.inf
            except (OverflowError, ValueError, ZeroDivisionError):
                cost_trial = math.inf
            if cost_trial < cost:
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(delta)) < 1e-10:
            break
    return x, math.sqrt(cost / r.size)


def ekv(u):
    """EKV interpolation ln^2(1 + e^(u/2)), capped at u = 60 as in the Verilog-A model."""
    return np.log1p(np.exp(np.minimum(np.asarray(u, dtype=float), 60) / 2)) ** 2


def feedback_current(p, vfb, vpd, vs, ut):
    ispec, kappa, slope, vt = p
    vp = (kappa + slope * (vfb - vt)) * (vfb - vt)
    return ispec * (ekv((vp - vpd) / ut) - ekv((vp - vs) / ut))


def gate_for_current(p, current, vpd, vs, ut):
    """VFB that makes Mfb carry the given current, by bisection."""
    low, high = np.zeros_like(current), np.full_like(current, 2.0)
    for _ in range(50):
        middle = (low + high) / 2
        below = feedback_current(p, middle, vpd, vs, ut) < current
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return (low + high) / 2


def fit_feedback(vfb, vpd, vs, current, ut):
    """Mfb: EKV specific current, a slope factor linear in the gate voltage and the threshold,
    fitted on VFB and on its slope against ln I, since the transient gain follows that slope."""
    log_current = np.log(current)

    def residual(x):
        model = gate_for_current((math.exp(x[0]), x[1], x[2], x[3]), current, vpd, vs, ut)
        slope_error = (np.diff(model) - np.diff(vfb)) / np.diff(log_current)
        return np.concatenate([(model - vfb) / ut, 3 * slope_error / ut])
    x, error = least_squares(residual, [math.log(1e-7), 0.75, 0.0, 0.5])
    return {"ispec_fb": math.exp(x[0]), "kappa_fb": x[1], "dkappa_fb": x[2], "vt_fb": x[3]}, error


def diode_current(p, vsg, ut):
    ispec, n, vt = p
    forward = (vsg - vt) / (n * ut)
    return ispec * (ekv(forward) - ekv(forward - vsg / ut))


def fit_mirror(column_current, vsg, load_current, ut):
    """Mb from VS against the column current, then the mirror ratio and the clamp from the load.
    Mp sees Mb's Vsg with its drain far from the source, so its law is Mb's forward term alone:
    at ff_hot Mb runs at a few mV of Vsg on its leakage and the two differ several times."""
    def diode_residual(x):
        floor = math.exp(x[3])
        model = diode_current((math.exp(x[0]), x[1], x[2]), vsg, ut)
        return np.log(np.maximum(model, 1e-30)) - np.log(column_current + floor)
    x, diode_error = least_squares(diode_residual, [math.log(1e-6), 1.3, 0.3, math.log(1e-10)])
    ispec, n, vt = math.exp(x[0]), x[1], x[2]
    saturated = ispec * ekv((vsg - vt) / (n * ut))

    def load_residual(y):
        ib = math.exp(y[0]) * saturated
        model = ib / (1 + (ib / math.exp(y[1])) ** y[2]) ** (1 / y[2])
        return np.log(model) - np.log(load_current)
    y, load_error = least_squares(load_residual, [math.log(1.25), math.log(float(np.max(load_current))), 2.0])
    parameters = {"ispec_b": ispec, "n_b": n, "vt_b": vt, "ifloor": math.exp(x[3]),
                  "k": math.exp(y[0]), "iclamp": math.exp(y[1]), "m_clamp": y[2]}
    return parameters, max(diode_error, load_error)


def fit_amplifier(vpd, vo, load_current, gain, ut):
    """Mn: ln I = ln Is + (VPD + VO/A) / (n UT), a straight line once A is known."""
    drive = (vpd + vo / gain) / ut
    slope, intercept = np.polyfit(drive, np.log(load_current), 1)
    if slope <= 0:
        raise FitError("amplifier current falls with its gate voltage")
    residual = np.log(load_current) - (intercept + slope * drive)
    return {"is_n": math.exp(intercept), "n_n": 1 / slope}, float(np.sqrt(np.mean(residual ** 2)))


def amplifier_gain(vpd, vo, level):
    """-dVO/dVPD where VO crosses its operating level, from the neighbours 1 mV either side."""
    order = np.argsort(vpd)
    vpd, vo = vpd[order], vo[order]
    crossings = np.nonzero(np.diff(np.where(vo >= level, 1, -1)))[0]
    if crossings.size != 1:
        raise FitError(f"VO crosses {level:.4f} V {crossings.size} times in the gain sweep")
    at = crossings[0]
    centre = vpd[at] + (level - vo[at]) * (vpd[at + 1] - vpd[at]) / (vo[at + 1] - vo[at])
    low, high = centre - 1e-3, centre + 1e-3
    if low < vpd[0] or high > vpd[-1]:
        raise FitError("the gain sweep does not reach 1 mV either side of the operating point")
    return -float((np.interp(high, vpd, vo) - np.interp(low, vpd, vo)) / (high - low))


def replica_current(p, vsg, ut):
    """Net current into GAD: the replica's weak-inversion current against its sink."""
    isink, n, vsg0 = p
    return isink * np.expm1(np.minimum((vsg - vsg0) / (n * ut), 80))


def fit_replica(vsg, current, ut):
    """The replica's sink current, slope factor and Vsg at its sink, from GAD driven about its level."""
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    if not (current[0] < 0 < current[-1]):
        raise FitError("the replica sweep does not cross its sink current")
    scale = float(-current[0])
    start = [math.log(scale), 1.4, float(np.interp(0.0, current, vsg))]

    def residual(x):
        return (replica_current((math.exp(x[0]), x[1], x[2]), vsg, ut) - current) / scale
    x, error = least_squares(residual, start)
    return {"isink_ad": math.exp(x[0]), "n_ad": x[1], "vsg_ad": x[2]}, error


def fit_headroom(vsd, current):
    """The load's fall below VDD: I0 (1 - exp(-Vsd/vsat_p)), fitted in log over the sweep."""
    order = np.argsort(vsd)
    inside = vsd[order] > 1e-3
    vsd, current = vsd[order][inside], current[order][inside]
    if vsd.size < 10 or np.any(current <= 0) or current[-1] <= current[0]:
        raise FitError("the load sweep holds no current that rises with the headroom below VDD")

    def residual(x):
        model = math.exp(x[0]) * -np.expm1(-vsd / math.exp(x[1]))
        return np.log(model) - np.log(current)
    x, error = least_squares(residual, [math.log(float(current[-1])), math.log(0.05)])
    return {"vsat_p": math.exp(x[1])}, error


def adaptive_current(p, v, ut):
    """Current from VO into VFB for v = VO - VFB."""
    ispec, vp, iw, vw, ij = p
    pair = ispec * (ekv(vp / ut) - ekv((vp - v) / ut))
    diode = iw * np.exp(np.minimum(v / vw, 80)) * (1 - np.exp(-v / ut))
    junction = -ij * (np.exp(np.minimum(-v / ut, 80)) - 1)
    return pair + diode + junction


def pinch_off(saturation, ispec, ut):
    """vp that gives the pair its saturation current, from ekv's inverse."""
    root = math.sqrt(saturation / ispec)
    return ut * 2 * (math.log(math.expm1(root)) if root < 30 else root)


def fit_adaptive(v, current, ut):
    """The pair by its saturation current and specific current, the weak diode, the junctions."""
    scale = 1e-15
    order = np.argsort(v)
    v, current = v[order], current[order]
    saturation = float(np.interp(4 * ut, v, current))
    if saturation <= 0:
        raise FitError("the adaptive element carries no current with VO above VFB")
    excess = current[-2:] - saturation
    if np.any(excess <= 0):
        raise FitError("the weak diode does not open at the top of the sweep")
    slope = (v[-1] - v[-2]) / math.log(excess[1] / excess[0])

    def unpack(x):
        ispec = math.exp(x[1])
        return (ispec, pinch_off(math.exp(x[0]), ispec, ut), math.exp(x[2]), x[3], math.exp(x[4]))

    def residual(x):
        return np.arcsinh(adaptive_current(unpack(x), v, ut) / scale) - np.arcsinh(current / scale)
    start = [math.log(saturation), math.log(1e-12), math.log(excess[1] / math.exp(v[-1] / slope)), slope,
             math.log(1e-18)]
    x, error = least_squares(residual, start)
    ispec, vp, iw, vw, ij = unpack(x)
    return {"ispec_ad": ispec, "vp_ad": vp, "iw": iw, "vw": vw, "ij": ij}, error


def filter_current(p, v, ut):
    """Current from VB into VS for v = VB - VS."""
    ispec, vp, ij = p
    return ispec * (ekv((vp + v) / ut) - ekv(vp / ut)) + ij * (np.exp(np.minimum(v / ut, 80)) - 1)


def fit_filter(v, current, ut):
    scale = 1e-15
    def residual(x):
        p = (math.exp(x[0]), x[1], math.exp(x[2]))
        return np.arcsinh(filter_current(p, v, ut) / scale) - np.arcsinh(current / scale)
    saturation = float(-np.interp(-0.1, v, current))
    x, error = least_squares(residual, [math.log(max(saturation, 1e-16)), -0.1, math.log(1e-18)])
    return {"ispec_f": math.exp(x[0]), "vp_f": x[1], "ij_f": math.exp(x[2])}, error


# WIRING OF THE DRAWN CORE

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*", word.lower())
    if not match:
        raise FitError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def core_capacitors(text, cell="core"):
    """Every capacitor line of the cell's subcircuit as (net, net, farads); none for a schematic."""
    capacitors, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) < 4:
                raise FitError(f"capacitor line '{line.strip()}' is incomplete")
            capacitors.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    return capacitors


# Pairs of receptor nodes and the model parameter that takes the wire between them; a wire from a
# node to any other net adds to that node's own capacitance to VSS.
WIRE_PAIRS = {frozenset(pair): name for pair, name in [(("vo", "vfb"), "cf"), (("pd", "vo"), "cm"),
                                                        (("pd", "vfb"), "cpf"), (("gad", "vo"), "cgv"),
                                                        (("gad", "vfb"), "cgf")]}
WIRE_TO_VSS = {"vo": "cvo", "pd": "cpd", "vfb": "cfb", "gad": "cgs"}


def receptor_wires(capacitors, receptors=8):
    """Mean wire capacitance of the drawn receptors, by model parameter."""
    totals = dict.fromkeys([*WIRE_PAIRS.values(), *WIRE_TO_VSS.values()], 0.0)
    if not capacitors:
        return totals
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    for index in range(receptors):
        roles = {f"vo{index}": "vo", f"pd{index}": "pd", f"xr{index}_vfb": "vfb", f"xr{index}_gad": "gad"}
        missing = sorted(set(roles) - nets)
        if missing:
            raise FitError("the extracted core has no net " + ", ".join(missing))
        for first, second, farads in capacitors:
            ends = [role for role in (roles.get(first), roles.get(second)) if role]
            if len(ends) == 2 and frozenset(ends) in WIRE_PAIRS:
                totals[WIRE_PAIRS[frozenset(ends)]] += farads / receptors
            else:
                for role in ends:
                    totals[WIRE_TO_VSS[role]] += farads / receptors
    return totals


# STEP GAINS

def step_gains(time, outputs, steps):
    """Transient gain in V/e-fold of every output at each step, as the step bench takes it."""
    return np.array([[step_gain(time, column, when, ratio)[0] for column in outputs.T] for when, ratio in steps])


def worst_error_pct(model, transistors):
    """Largest |model - transistors| / |transistors| in percent, over every gain."""
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != transistors.shape or model.size == 0:
        raise FitError("model and transistor gains differ in number")
    if np.any(np.abs(transistors) < 1e-3):
        raise FitError("a transistor gain is near zero, so no relative error")
    return float(np.max(np.abs(model - transistors) / np.abs(transistors)) * 100)


# SIMULATION

def run_deck(folder, name, text):
    # Our own start-up file: signoff's sets ngbehavior=hsa, under which every DC point of the
    # receptor falls back to gmin stepping (3 s a point). The kit's models read the same without it.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1500,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^.*(error|fatal|aborted|timestep too small).*$", log, re.I | re.M)
    if done.returncode != 0 or failed:
        raise FitError(f"ngspice {name}: " + (failed.group(0).strip() if failed else f"exit {done.returncode}"))
    return log


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"no value for {left.group(0)}")
    return text


def block_runs(folder, header, netlist, ut):
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "OTHERS": OTHERS,
              "SINK": f"{OTHERS * 1e-12 * 10 ** (LIGHT_ROW / 4):.6g}"}
    parameters, errors = {}, {}

    # OPERATING POINTS AGAINST LIGHT
    run_deck(folder, "dc_light", fill((BLOCKS / "dc_light.sp").read_text(), common))
    light = read_table(folder / "dc_light.dat", 8)
    photocurrent = 1e-12 * 10 ** light[:, 0]
    vpd, vfb, vo, vs, vb, load, gad = light[:, 1:].T
    vdd = float(os.environ["SIGNOFF_VDD"])
    found, errors["feedback"] = fit_feedback(vfb, vpd, vs, photocurrent, ut)
    parameters.update(found)
    found, errors["mirror"] = fit_mirror(8 * photocurrent, vdd - vs, load, ut)
    parameters.update(found)
    point = {"VO": vo[LIGHT_ROW], "VPD": vpd[LIGHT_ROW], "VB": vb[LIGHT_ROW], "VS": vs[LIGHT_ROW],
             "GAD": gad[LIGHT_ROW]}

    # AMPLIFIER GAIN
    values = dict(common, VB=point["VB"], VPD=point["VPD"], VPD_FROM=point["VPD"] - 0.004,
                  VPD_TO=point["VPD"] + 0.004)
    run_deck(folder, "dc_gain", fill((BLOCKS / "dc_gain.sp").read_text(), values))
    sweep = read_table(folder / "dc_gain.dat", 3)
    parameters["gain"] = amplifier_gain(sweep[:, 0], sweep[:, 1], point["VO"])
    found, errors["amplifier"] = fit_amplifier(vpd, vo, load, parameters["gain"], ut)
    parameters.update(found)

    # LOAD HEADROOM
    values = dict(common, VB=point["VB"], VPD=point["VPD"], VO=point["VO"], VO_TO=vdd)
    run_deck(folder, "dc_load", fill((BLOCKS / "dc_load.sp").read_text(), values))
    load_sweep = read_table(folder / "dc_load.dat", 2)
    found, errors["headroom"] = fit_headroom(vdd - load_sweep[:, 0], load_sweep[:, 1])
    parameters.update(found)

    # SLOW ELEMENTS
    values = dict(common, VO=point["VO"], VS=point["VS"], VFB_FROM=point["VO"] - 0.35,
                  VFB_TO=point["VO"] + 0.3, VB_FROM=point["VS"] - 0.2, VB_TO=point["VS"] + 0.2)
    run_deck(folder, "dc_slow", fill((BLOCKS / "dc_slow.sp").read_text(), values))
    adaptive = read_table(folder / "dc_adaptive.dat", 2)
    found, errors["adaptive"] = fit_adaptive(point["VO"] - adaptive[:, 0], adaptive[:, 1], ut)
    parameters.update(found)
    bias_filter = read_table(folder / "dc_filter.dat", 2)
    found, errors["filter"] = fit_filter(bias_filter[:, 0] - point["VS"], -bias_filter[:, 1], ut)
    parameters.update(found)

    # GATE REPLICA
    values = dict(common, VO=point["VO"], GAD=point["GAD"], GAD_FROM=point["GAD"] - 0.06,
                  GAD_TO=point["GAD"] + 0.06)
    run_deck(folder, "dc_replica", fill((BLOCKS / "dc_replica.sp").read_text(), values))
    replica = read_table(folder / "dc_replica.dat", 2)
    found, errors["replica"] = fit_replica(point["VO"] - replica[:, 0], replica[:, 1], ut)
    parameters.update(found)

    # CAPACITANCES
    names = ["from_vo", "vo_fb", "vo_pd", "vo_gad", "from_fb", "fb_pd", "fb_ctb", "fb_gad", "from_gad", "from_pd",
             "from_vb", "bias_vb", "bias_vs"]
    log = run_deck(folder, "ac_caps", fill((BLOCKS / "ac_caps.sp").read_text(), dict(common, **point)))
    caps = read_prints(log, names)
    parameters.update({
        "cf": caps["vo_fb"],
        "ct": caps["fb_ctb"],
        "cpf": caps["fb_pd"],
        "cfb": caps["from_fb"] - caps["vo_fb"] - caps["fb_ctb"] - caps["fb_pd"] - caps["fb_gad"],
        "cm": caps["vo_pd"],
        "cvo": caps["from_vo"] - caps["vo_fb"] - caps["vo_pd"] - caps["vo_gad"],
        "cgv": caps["vo_gad"],
        "cgf": caps["fb_gad"],
        "cgs": caps["from_gad"] - caps["vo_gad"] - caps["fb_gad"],
        "cpd": caps["from_pd"] - caps["vo_pd"] - caps["fb_pd"],
        "cvb": caps["from_vb"],
        "cb": caps["bias_vb"],
        "cs": caps["bias_vs"],
    })
    negative = [name for name in ("cfb", "cvo", "cpd", "cgv", "cgf", "cgs") if parameters[name] < 0]
    if negative:
        raise FitError("negative capacitance: " + ", ".join(negative))

    # WIRING
    # The block runs simulate the receptor's schematic, which carries no wires once the core is
    # drawn, so the extracted core's mean wiring is added to each capacitance.
    wires = receptor_wires(core_capacitors(Path(netlist).read_text()))
    for name, farads in wires.items():
        parameters[name] += farads
    return parameters, errors, point, wires


RECEPTOR_KEYS = ["ispec_fb", "kappa_fb", "dkappa_fb", "vt_fb", "is_n", "n_n", "gain", "vsat_p", "k", "ispec_b", "n_b",
                 "vt_b", "iclamp", "m_clamp", "ispec_ad", "vp_ad", "isink_ad", "n_ad", "vsg_ad", "iw", "vw", "ij",
                 "cf", "cfb", "ct", "cpf", "cm", "cpd", "cvo", "cvb", "cgv", "cgf", "cgs"]
BIAS_KEYS = ["ispec_b", "n_b", "vt_b", "ifloor", "ispec_f", "vp_f", "ij_f", "cb", "cs"]


def model_cards(parameters):
    def card(name, module, keys):
        fields = " ".join(f"{key}={parameters[key]:.6g}" for key in keys)
        return f".model {name} {module} {fields}"
    return "\n".join([card("receptor_card", "sulith_receptor", RECEPTOR_KEYS),
                      card("bias_card", "sulith_bias", BIAS_KEYS)]) + "\n"


MODEL_CIRCUIT = """* MODEL OF THE CORE
.include model_cards.spice
""" + "".join(f"nr{k} VDD 0 PD{k} VO{k} VS VB 0 receptor_card\n" for k in range(8)) + "nb VDD 0 VS VB bias_card\n"


def split(table):
    return table[:, 0], table[:, 1:]


def loop_figures(parameters, ut):
    """The DC loop gain and the ideal transient gain that the fitted parameters imply, with Mfb
    in weak inversion."""
    total = parameters["cf"] + parameters["cfb"] + parameters["ct"] + parameters["cpf"]
    beta = parameters["cf"] / total
    loop_gain = parameters["gain"] * parameters["kappa_fb"] * beta
    g0 = ut / parameters["kappa_fb"] / beta * loop_gain / (1 + loop_gain)
    return loop_gain, g0


def check_osdi():
    """The model as make model compiled it, never older than its source."""
    source = ROOT / "model" / "receptor.va"
    if not OSDI.is_file():
        raise FitError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < source.stat().st_mtime:
        raise FitError(f"{OSDI} is older than {source}: run make model")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        ut = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    except (KeyError, ValueError) as error:
        print(f"fit.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        check_osdi()

        parameters, errors, point, wires = block_runs(folder, header, netlist, ut)
        (folder / "model_cards.spice").write_text(model_cards(parameters))

        template = (ROOT / "model" / "compare.sp").read_text()
        transistors = fill((ROOT / "model" / "transistors.inc").read_text(), {"NETLIST": netlist})
        common = {"HEADER": header, "ROOT": ROOT}
        run_deck(folder, "transistors", fill(template, dict(common, CIRCUIT=transistors, OSDI="", NAME="transistors")))
        run_deck(folder, "model", fill(template, dict(common, CIRCUIT=MODEL_CIRCUIT, NAME="model",
                                                      OSDI=f"pre_osdi {OSDI}")))
        gains = {}
        for name in ("transistors", "model"):
            gains[name] = np.concatenate([
                step_gains(*split(read_table(folder / f"{name}_{scene}_{sense}.dat", 9)), steps).ravel()
                for scene in SCENES for sense, steps in STEPS.items()])
        error_pct = worst_error_pct(gains["model"], gains["transistors"])
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    loop_gain, g0 = loop_figures(parameters, ut)
    for name, value in sorted(parameters.items()):
        print(f"# {name} {value:.6g}")
    for name, value in sorted(errors.items()):
        print(f"# fit rms {name} {value:.3g}")
    for name, value in sorted(wires.items()):
        print(f"# wiring added to {name} {value:.4g}")
    print(f"# transistor gains {np.array2string(gains['transistors'], precision=4)}")
    print(f"# model gains      {np.array2string(gains['model'], precision=4)}")
    print(f"gain_error_pct = {error_pct:.4g}")
    print(f"model_gain_min = {np.min(gains['model']):.4g}")
    print(f"model_gain_max = {np.max(gains['model']):.4g}")
    print(f"transistor_gain_min = {np.min(gains['transistors']):.4g}")
    print(f"transistor_gain_max = {np.max(gains['transistors']):.4g}")
    print(f"loop_gain = {loop_gain:.4g}")
    print(f"g0_v_per_efold = {g0:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
