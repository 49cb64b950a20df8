"""Model parameters from the characterisation decks, and the model bench's figures."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import rxmeas  # noqa: E402

T0 = rxmeas.T0
VDC1_T = rxmeas.VDC1_T
VDC2_T = rxmeas.VDC2_T


class ModelError(Exception):
    """A parameter or figure that cannot be had: never replaced by a default."""


class NotSettled(ModelError):
    """The rails end the run outside their band: the model simulated fine,
    but the receiver it models does not get there."""


# ---------------------------------------------------------------- reading
_ECHO = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)(?: (\S+))?$")


def read_echo(text):
    """The `name = value` lines that a deck echoes.  A name printed with two
    numbers (`cl2_f = 0.4 4.4e-09`) collects (x, y) pairs in a list."""
    values = {}
    for line in text.splitlines():
        m = _ECHO.match(line.strip())
        if not m:
            continue
        name, first, second = m.groups()
        try:
            numbers = [float(first)] + ([float(second)] if second is not None else [])
        except ValueError as exc:
            raise ModelError(f"unparsed value in '{line.strip()}'") from exc
        if not all(math.isfinite(x) for x in numbers):
            raise ModelError(f"a value is not finite in '{line.strip()}'")
        if second is None:
            if name in values:
                raise ModelError(f"{name} printed twice")
            values[name] = numbers[0]
        else:
            values.setdefault(name, []).append(tuple(numbers))
    return values


def need(values, name):
    if name not in values:
        raise ModelError(f"the characterisation printed no {name}")
    return values[name]


def read_sweep(path):
    """A two-column ngspice wrdata file (sweep, value) with its header line."""
    if not os.path.isfile(path):
        raise ModelError(f"no sweep file {path}")
    with open(path) as fh:
        header = fh.readline().split()
        if len(header) != 2:
            raise ModelError(f"{path}: the header is not two names")
        rows = []
        for n, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise ModelError(f"{path}:{n}: {len(parts)} columns")
            try:
                rows.append((float(parts[0]), float(parts[1])))
            except ValueError as exc:
                raise ModelError(f"{path}:{n}: unparsed line") from exc
    if len(rows) < 5:
        raise ModelError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ModelError(f"{path}: the sweep does not increase")
    return data[:, 0], data[:, 1]


def read_spice_params(path, names):
    """Numbers of `.param` lines (link.spice's coil), with SPICE's n and u scales."""
    scale = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12, "k": 1e3, "meg": 1e6}
    found = {}
    with open(path) as fh:
        for line in fh:
            if line.lower().startswith(".param"):
                for key, number, suffix in re.findall(r"(\w+)=([0-9.eE+-]+)(meg|[npuk]?)\b", line):
                    found[key] = float(number) * scale[suffix.lower()]
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelError(f"{path}: no parameter {', '.join(missing)}")
    return {n: found[n] for n in names}


# ---------------------------------------------------------------- fits
def fit_conductance(v, i):
    """Slope of a switch's current over a small sweep through zero, S."""
    g = float(np.polyfit(v, i, 1)[0])
    if not g > 0:
        raise ModelError(f"the switch conducts no current ({g:g} S)")
    return g


def fit_square_law(v, i, i_min=1e-3):
    """I = K (V - VT)^2 over the points that carry at least i_min, V and I
    taken positive in the conducting direction.  Returns (K, VT)."""
    v, i = np.abs(np.asarray(v)), np.abs(np.asarray(i))
    sel = i >= i_min
    if sel.sum() < 3:
        raise ModelError("fewer than three points above the fit's current floor")
    slope, icpt = np.polyfit(v[sel], np.sqrt(i[sel]), 1)
    if not slope > 0:
        raise ModelError("the diode's current does not grow with its voltage")
    return float(slope * slope), float(-icpt / slope)


SATURATING_TOL = 0.01                   # of the largest current and of G0


def fit_saturating(v, i, knee_fraction=0.5):
    """I = ISAT tanh(V / VK) + GOUT V for V >= 0: GOUT and ISAT from a line
    through the upper half of the sweep, VK from the first point's slope.
    Returns (ISAT, VK, GOUT)."""
    v, i = np.asarray(v), np.asarray(i)
    if v[0] < 0 or not v[-1] > v[0]:
        raise ModelError("a saturating fit needs a sweep from 0 up")
    upper = v >= v[0] + knee_fraction * (v[-1] - v[0])
    gout, isat = np.polyfit(v[upper], i[upper], 1)
    k = 1 if v[1] > v[0] else 2
    g0 = (i[k] - i[0]) / (v[k] - v[0])
    # A straight line leaves ISAT and G0 - GOUT at rounding level with either
    # sign, so both must stand clear of it by SATURATING_TOL.
    span = float(np.max(np.abs(i)))
    if not (isat > SATURATING_TOL * span and g0 - gout > SATURATING_TOL * g0
            and gout > -SATURATING_TOL * g0):
        raise ModelError(f"not a saturating curve (ISAT {isat:g} A, G0 {g0:g} S, GOUT {gout:g} S)")
    gout = max(float(gout), 0.0)
    return float(isat), float(isat / (g0 - gout)), gout


def fit_clamp(v, i):
    """A shunt clamp's current above its level: I = min(IMAX, G (V - V0)) from
    the points between 10 and 90 % of the largest current.  Returns (V0, G, IMAX)."""
    v, i = np.asarray(v), np.asarray(i)
    imax = float(i.max())
    sel = (i > 0.1 * imax) & (i < 0.9 * imax)
    if sel.sum() < 2:
        raise ModelError("the clamp's rise holds fewer than two points")
    g, icpt = np.polyfit(v[sel], i[sel], 1)
    if not g > 0:
        raise ModelError("the clamp's current does not grow with the rail")
    return float(-icpt / g), float(g), imax


# ---------------------------------------------------------------- parameters
# Design values of the receiver that the characterisation does not read,
# and the stimuli of the decks that extract() must know.
RAIL1_NOMINAL = 3.0
RAIL2_NOMINAL = 1.2
CYCLE = 100e-9                          # char_core's cycle length
STARTUP_RAMPS = (0.15e6, 0.05e6)        # char_logic's VDC1 and VDC2 ramps, V/s


def extract(folder, link_path):
    """Every model parameter from the characterisation run in folder."""
    echo = {}
    for deck in ("char_sw", "char_rest", "char_node", "char_core", "char_logic"):
        log = os.path.join(folder, deck + ".log")
        if not os.path.isfile(log):
            raise ModelError(f"no log {log}")
        with open(log) as fh:
            for name, value in read_echo(fh.read()).items():
                if name in echo:
                    raise ModelError(f"{name} printed by two decks")
                echo[name] = value

    def sweep(name):
        return read_sweep(os.path.join(folder, name + ".txt"))

    p = {}
    coil = read_spice_params(link_path, ["f0", "lrx", "rrx"])
    p["F_CARRIER"], p["L_COIL"], p["R_COIL"] = coil["f0"], coil["lrx"], coil["rrx"]
    p["EMF_PEAK"] = need(echo, "emf_v")

    # capacitors; AC's own capacitance is lumped into C_RX, because CL2 and
    # CL1 hold VDC2 and ground together at the carrier
    p["C_RX"] = need(echo, "crx_f") + need(echo, "cac_f")
    p["C_L1"] = need(echo, "cl1_f")
    cl2 = sorted(need(echo, "cl2_f"))
    steps = np.diff([x for x, _ in cl2])
    if len(cl2) < 4 or not np.allclose(steps, steps[0], atol=1e-6):
        raise ModelError("CL2 is not read on an even grid of biases")
    p["CL2_V0"], p["CL2_DV"] = cl2[0][0], float(steps[0])
    p["CL2_TABLE"] = [c for _, c in cl2]

    # switches
    for side, name in (("SN", "sn_on"), ("SP", "sp_on")):
        g3 = fit_conductance(*sweep(name + "_3v0"))
        g2 = fit_conductance(*sweep(name + "_2v0"))
        p[f"G_{side}"] = g3
        p[f"G_{side}_SLOPE"] = (g3 - g2) / 1.0
    v, i = sweep("sn_passive")
    p["SN_PASSIVE_K"], p["SN_PASSIVE_VT"] = fit_square_law(-v, -i)
    v, i = sweep("sp_passive")
    p["SP_PASSIVE_K"], p["SP_PASSIVE_VT"] = fit_square_law(v - 2.0, i)
    v, i = sweep("sn_junction")
    p["SN_JUNCTION_K"], p["SN_JUNCTION_VT"] = fit_square_law(-v, -i)
    v, i = sweep("tank_clamp")
    p["CLAMP_ISAT"], p["CLAMP_VK"], p["CLAMP_GOUT"] = fit_saturating(v - RAIL2_NOMINAL, i)

    # tank shunt: a conductance below VDC2, saturating above
    v, i = sweep("tank_shunt")
    v = v - RAIL2_NOMINAL
    below = v <= 0
    if below.sum() < 3 or (~below).sum() < 5:
        raise ModelError("the tank shunt's sweep does not straddle VDC2")
    p["SHUNT_G"] = fit_conductance(v[below], i[below])
    pos_v = np.concatenate(([0.0], v[~below]))
    pos_i = np.concatenate(([0.0], i[~below]))
    p["SHUNT_ISAT"], p["SHUNT_VK"], p["SHUNT_GOUT"] = fit_saturating(pos_v, pos_i)
    v, i = sweep("vdc2_clamp")
    p["VDC2_CLAMP_V"], p["VDC2_CLAMP_G"], p["VDC2_CLAMP_IMAX"] = fit_clamp(v, i)

    # comparators: trips in V, delays in ns
    for key in ("sn_on_v", "sn_on_up_v", "sn_rev_v", "sp_on_v", "sp_off_v", "clamp_on_v",
                "clamp_off_v", "clk_rise_v", "clk_fall_v", "win1_rise_v", "win1_fall_v",
                "win2_rise_v", "win2_fall_v", "ac_clamp_on_v", "ac_clamp_off_v"):
        p[key.upper()] = need(echo, key)
    for key in ("sn_on_delay", "sn_off_delay", "sn_step", "sn_arm_delay", "sp_on_delay",
                "sp_off_delay", "clamp_on_delay", "clamp_off_delay", "clk_rise_delay",
                "clk_fall_delay", "win1_rise_delay", "win1_fall_delay", "win2_rise_delay",
                "win2_fall_delay", "shunt_on_delay", "shunt_off_delay"):
        seconds = need(echo, key + "_s")
        if not 0 < seconds < 50e-9:
            raise ModelError(f"{key} of {seconds:g} s is no delay of this receiver")
        p[key.upper() + "_NS"] = seconds * 1e9

    # start-up detector: its filter from the release after a VDC1 step
    # 1.5 -> 3.0 V, then the trips with the filter's lag on the ramps taken out
    t_step = need(echo, "startup_step_delay_s")
    rise1, fall1 = need(echo, "release_vdc1_v"), need(echo, "reset_vdc1_v")
    if not (0 < t_step < 20e-6 and 1.5 < rise1 < 3.0):
        raise ModelError(f"the start-up detector released {t_step:g} s after the step, at {rise1:g} V")
    tau = t_step / math.log(1.5 / (3.0 - rise1))
    for _ in range(50):
        release = rise1 - STARTUP_RAMPS[0] * tau
        if not 1.5 < release < 3.0:
            raise ModelError(f"the start-up detector's release of {release:g} V is off the step")
        tau = t_step / math.log(1.5 / (3.0 - release))
    p["STARTUP_TAU_NS"] = 1e9 * tau
    p["RELEASE_VDC1_V"] = rise1 - STARTUP_RAMPS[0] * tau
    p["RESET_VDC1_V"] = fall1 + STARTUP_RAMPS[0] * tau
    p["RELEASE_VDC2_V"] = need(echo, "release_vdc2_v") - STARTUP_RAMPS[1] * tau
    p["RESET_VDC2_V"] = need(echo, "reset_vdc2_v") + STARTUP_RAMPS[1] * tau

    # energy per switching, rest power and quiescent currents
    for side in ("sn", "sp"):
        rest = need(echo, side + "_rest_w")
        p[f"P_{side.upper()}_REST"] = rest
        p[f"E_{side.upper()}"] = need(echo, side + "_cycle_j") - rest * CYCLE
    p["E_CLAMP"] = need(echo, "clamp_cycle_j") - need(echo, "sp_rest_w") * CYCLE
    p["I_Q1"] = need(echo, "iq1_a")
    p["I_Q2"] = need(echo, "iq2_a")
    for key in ("E_SN", "E_SP", "E_CLAMP", "I_Q1", "I_Q2", "P_SN_REST", "P_SP_REST"):
        if not p[key] > 0:
            raise ModelError(f"{key} is {p[key]:g}, not positive")
    return p


def write_svh(p, path, corner):
    """The parameter file that the model includes."""
    def num(x):
        return f"{x:.6g}"

    order = [k for k in p if k != "CL2_TABLE"]
    lines = [f"// model_params.svh: the model's parameters at {corner}, written by model/bench.py",
             "// from block simulations of the same corner (model/char_*.spice); times in ns"]
    for key in order:
        lines.append(f"localparam real {key} = {num(p[key])};")
    lines.append(f"localparam int CL2_POINTS = {len(p['CL2_TABLE'])};")
    lines.append("`define CL2_TABLE '{" + ", ".join(num(c) for c in p["CL2_TABLE"]) + "}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- figures
def load(path):
    """A model run's waveform (model/model_tb.sv writes it as ngspice's wrdata would)."""
    try:
        return rxmeas.load(path)
    except rxmeas.MeasureError as exc:
        raise ModelError(str(exc)) from exc


def vector(data, name):
    if name not in data:
        raise ModelError(f"vector {name} was not written")
    return data[name]


def startup_us(data):
    """Time from the start to both rails' one-period means staying within 5 %
    of their targets up to the end of the run, us (the recovery bench's rule)."""
    t = vector(data, "time")
    if not t[0] <= 1e-12:
        raise ModelError("the start-up run does not start at 0")
    if t[-1] < T0:
        raise ModelError("the start-up run is shorter than a period")
    for name, target in (("vdc1", VDC1_T), ("vdc2", VDC2_T)):
        last = rxmeas.mean(t, vector(data, name), t[-1] - T0, t[-1])
        if abs(last - target) > 0.05 * target:
            raise NotSettled(f"{name.upper()} ends the run at {last:.3f} V, outside 5 % of {target} V")
    try:
        t1 = rxmeas.settle_time(t, vector(data, "vdc1"), VDC1_T, 5.0, 0.0, t[-1])
        t2 = rxmeas.settle_time(t, vector(data, "vdc2"), VDC2_T, 5.0, 0.0, t[-1])
    except rxmeas.MeasureError as exc:
        raise ModelError(str(exc)) from exc
    return {"t1_us": 1e6 * t1, "t2_us": 1e6 * t2, "t_start_us": 1e6 * max(t1, t2)}


def energy_at(t, e, when):
    if when < t[0] - 1e-15 or when > t[-1] + 1e-15:
        raise ModelError(f"{when:g} s lies outside the run {t[0]:g} .. {t[-1]:g}")
    return float(np.interp(when, t, e))


def steady_pce(data, periods):
    """PCE over the last whole periods of the run, from the model's running
    energies (e_in into the rectifier at the coil node, e_out into the loads),
    with the rails' means and the steady-state decks' drift check."""
    t = vector(data, "time")
    b = t[-1]
    a = b - periods * T0
    if a < t[0]:
        raise ModelError("the run is shorter than the window")
    e_in = vector(data, "e_in")
    e_out = vector(data, "e_out")
    pin = energy_at(t, e_in, b) - energy_at(t, e_in, a)
    pout = energy_at(t, e_out, b) - energy_at(t, e_out, a)
    if not pin > 0:
        raise ModelError(f"no energy into the rectifier ({pin:g} J)")
    v1, v2 = vector(data, "vdc1"), vector(data, "vdc2")
    try:
        d1 = rxmeas.drift_pct(t, v1, a, periods, VDC1_T)
        d2 = rxmeas.drift_pct(t, v2, a, periods, VDC2_T)
        m1, m2 = rxmeas.mean(t, v1, a, b), rxmeas.mean(t, v2, a, b)
    except rxmeas.MeasureError as exc:
        raise ModelError(str(exc)) from exc
    if max(abs(d1), abs(d2)) > rxmeas.SETTLE_PCT:
        raise ModelError(f"not settled: the rails' means drift {d1:.2f} % and {d2:.2f} % over the window")
    return {
        "pce_pct": 100.0 * pout / pin,
        "pin_mw": 1e3 * pin / (b - a),
        "pout_mw": 1e3 * pout / (b - a),
        "vdc1_mean_v": m1,
        "vdc2_mean_v": m2,
    }


def pce_error_pts(model_pct, transistor_pct):
    for name, x in (("model", model_pct), ("transistor", transistor_pct)):
        if not 0 < x < 100:
            raise ModelError(f"the {name} PCE of {x:g} % is no efficiency")
    return abs(model_pct - transistor_pct)
