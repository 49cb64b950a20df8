#!/usr/bin/env python3
"""Phase margins of the receiver's linear loops, from the loops.txt and
loop_N.dat files that bench/stability.spice writes in SIGNOFF_DIR.

A negative-feedback loop must cross unity gain, and the worst crossing of
its worst case counts. The bias core is a positive-feedback loop whose gain
stays below one: it has no crossing, so it is judged by its gain and gives
no phase margin. Anything missing, garbled or unexpected raises, and the
script exits non-zero without printing a figure.
"""
import math
import os
import sys

import numpy as np

# loop name -> feedback sign at DC
LOOPS = {
    "vdc2_clamp": "negative",
    "acmp_p_ref": "negative",
    "bias_core": "positive",
}
F_LOW = 10.0            # the sweep must start at or below this, Hz
F_HIGH = 1e9            # and end at or above this, Hz
MIN_ROWS = 50


class MeasureError(Exception):
    """A margin that cannot be measured: never replaced by a default."""


# ---------------------------------------------------------------- reading
def _pairs(words, where):
    if len(words) % 2:
        raise MeasureError(f"{where}: keys and values do not pair up")
    return dict(zip(words[0::2], words[1::2]))


def number(fields, key, where):
    if key not in fields:
        raise MeasureError(f"{where}: no {key}")
    try:
        value = float(fields[key])
    except ValueError as exc:
        raise MeasureError(f"{where}: {key} is not a number") from exc
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {key} is not finite")
    return value


def read_cases(path):
    """The cases that the deck wrote, as a list of dicts, with every
    declared loop present and its count of cases exact."""
    if not os.path.isfile(path):
        raise MeasureError(f"no case list {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines or lines[0][0] != "cases":
        raise MeasureError(f"{path}: the first line is not 'cases ...'")
    declared = _pairs(lines[0][1:], f"{path}:1")
    counts = {}
    for name, count in declared.items():
        if name not in LOOPS:
            raise MeasureError(f"{path}:1: unknown loop {name}")
        try:
            counts[name] = int(count)
        except ValueError as exc:
            raise MeasureError(f"{path}:1: count of {name} is not a whole number") from exc
    if set(counts) != set(LOOPS):
        raise MeasureError(f"{path}:1: loops {sorted(counts)} are not {sorted(LOOPS)}")

    folder = os.path.dirname(path)
    cases = []
    for n, words in enumerate(lines[1:], start=2):
        where = f"{path}:{n}"
        if len(words) < 6 or words[0] != "loop" or words[2] != "case" or words[4] != "file":
            raise MeasureError(f"{where}: unparsed line")
        name = words[1]
        if name not in LOOPS:
            raise MeasureError(f"{where}: unknown loop {name}")
        case = {"loop": name, "case": words[3], "file": os.path.join(folder, words[5]),
                "where": where}
        case.update(_pairs(words[6:], where))
        cases.append(case)
    for name, count in counts.items():
        got = sum(1 for c in cases if c["loop"] == name)
        if got != count:
            raise MeasureError(f"{path}: {got} cases of {name}, {count} declared")
    return cases


def load(path):
    """frequency (Hz) and complex T from a wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no loop file {path}")
    with open(path) as fh:
        header = fh.readline().split()
        if header != ["frequency", "t_re", "t_im"]:
            raise MeasureError(f"{path}: header is not 'frequency t_re t_im'")
        rows = []
        for n, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, not 3")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as exc:
                raise MeasureError(f"{path}:{n}: unparsed line") from exc
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    f = data[:, 0]
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    if f[0] > F_LOW or f[-1] < F_HIGH:
        raise MeasureError(f"{path}: sweep {f[0]:g} .. {f[-1]:g} Hz does not cover "
                           f"{F_LOW:g} .. {F_HIGH:g} Hz")
    t = data[:, 1] + 1j * data[:, 2]
    if np.any(t == 0):
        raise MeasureError(f"{path}: T is zero at some frequency")
    return f, t


# ---------------------------------------------------------------- margins
def phase_deg(t):
    """Phase of T in degrees, followed from the first point, which lies in
    (-180, 180]."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    first = ph[0]
    wrapped = (first + 180.0) % 360.0 - 180.0
    if wrapped == -180.0:
        wrapped = 180.0
    return ph - first + wrapped


def crossings(f, t):
    """Every unity-gain crossing as (frequency, phase in degrees),
    interpolated in log frequency."""
    db = 20 * np.log10(np.abs(t))
    ph = phase_deg(t)
    lf = np.log10(f)
    out = []
    for k in range(len(f) - 1):
        a, b = db[k], db[k + 1]
        if (a >= 0) == (b >= 0):
            continue
        x = a / (a - b)
        out.append((10 ** (lf[k] + x * (lf[k + 1] - lf[k])), ph[k] + x * (ph[k + 1] - ph[k])))
    return out


def margin_deg(phase):
    """Phase margin at a crossing, from the phase followed from DC: negative
    once the phase has run past -180 deg."""
    return 180.0 - abs(phase)


def negative_loop(f, t, where):
    """(worst phase margin, its crossing frequency, DC gain in dB)."""
    ph0 = phase_deg(t)[0]
    if abs(ph0) > 30:
        raise MeasureError(f"{where}: phase {ph0:.0f} deg at {f[0]:g} Hz, not negative feedback")
    if abs(t[-1]) >= 1:
        raise MeasureError(f"{where}: still at or above unity gain at {f[-1]:g} Hz")
    found = crossings(f, t)
    if not found:
        raise MeasureError(f"{where}: no unity-gain crossing")
    pm, fc = min((margin_deg(p), fx) for fx, p in found)
    return pm, fc, 20 * math.log10(abs(t[0]))


def positive_loop(f, t, where):
    """Largest loop gain in dB of a positive-feedback loop that must stay
    below one."""
    ph0 = phase_deg(t)[0]
    if abs(ph0) < 150:
        raise MeasureError(f"{where}: phase {ph0:.0f} deg at {f[0]:g} Hz, not positive feedback")
    peak = float(np.max(np.abs(t)))
    if peak >= 1:
        raise MeasureError(f"{where}: positive-feedback loop reaches unity gain")
    return 20 * math.log10(peak)


# ---------------------------------------------------------------- guards
def check_operating_point(case):
    """Refuse a case whose operating point is not the one the deck set up."""
    where = case["where"]
    if case["loop"] == "vdc2_clamp":
        iset = number(case, "iset_a", where)
        iclamp = number(case, "iclamp_a", where)
        vdc2 = number(case, "vdc2_v", where)
        if not 0.5 * iset <= iclamp <= 2 * iset:
            raise MeasureError(f"{where}: clamp carries {iclamp:g} A, set {iset:g} A")
        if not 1.2 <= vdc2 <= 1.4:
            raise MeasureError(f"{where}: VDC2 {vdc2:g} V is not at the clamp level")
    elif case["loop"] == "acmp_p_ref":
        if number(case, "drop_v", where) < 0.1:
            raise MeasureError(f"{where}: no current in the reference branch")
    elif case["loop"] == "bias_core":
        if number(case, "ib_a", where) < 1e-6:
            raise MeasureError(f"{where}: the bias core has not started")


# ---------------------------------------------------------------- report
def describe(case):
    keys = [k for k in case if k not in ("loop", "case", "file", "where")]
    return ", ".join(f"{k} {case[k]}" for k in keys)


def measure(path):
    """Figures as a list of (name, value), and one text line per case."""
    cases = read_cases(path)
    worst = {}
    lines = []
    for case in cases:
        check_operating_point(case)
        f, t = load(case["file"])
        name = case["loop"]
        if LOOPS[name] == "negative":
            pm, fc, t0 = negative_loop(f, t, case["where"])
            lines.append(f"{name} case {case['case']}: {describe(case)}: "
                         f"T0 {t0:.1f} dB, crossing {fc / 1e6:.4g} MHz, margin {pm:.1f} deg")
            if name not in worst or pm < worst[name][0]:
                worst[name] = (pm, fc, case)
        else:
            gain = positive_loop(f, t, case["where"])
            lines.append(f"{name} case {case['case']}: {describe(case)}: "
                         f"largest gain {gain:.2f} dB, no crossing")
            if name not in worst or gain > worst[name][0]:
                worst[name] = (gain, None, case)

    figures = []
    for name in LOOPS:
        value, fc, case = worst[name]
        if LOOPS[name] == "negative":
            figures.append((f"{name}_pm_deg", value))
            figures.append((f"{name}_fc_mhz", fc / 1e6))
        else:
            figures.append((f"{name}_gain_db", value))
        figures.append((f"{name}_worst_vdc1_v", number(case, "vdc1_v", case["where"])))
        if name == "vdc2_clamp":
            figures.append((f"{name}_worst_iclamp_ma", number(case, "iclamp_a", case["where"]) * 1e3))
            figures.append((f"{name}_worst_rload_ohm", number(case, "rload_ohm", case["where"])))
    figures.append(("pm_deg", min(v for n, (v, fc, c) in worst.items() if LOOPS[n] == "negative")))
    return figures, lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loops.txt")
    try:
        figures, lines = measure(path)
    except MeasureError as exc:
        print(f"loopmeas: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
