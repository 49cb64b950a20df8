#!/usr/bin/env python3
"""Figures of the whole-receiver benches, from the waveforms a deck wrote.

Each whole-receiver deck ends with
    set wr_singlescale
    set wr_vecnames
    wrdata rx.dat <vectors>
in its run folder; the sign-off tool then runs
    python3 bench/rxmeas.py BENCH [rx.dat]
from the project's root with SIGNOFF_DIR set to that folder, and reads the
lines `name = number` printed here.  Every figure is computed over a whole
number of carrier periods (specification, 'Rail mean' and 'PCE').  Anything
missing, garbled or out of the simulated window raises, and the script exits
non-zero: it never prints a default.

Vectors (the decks name them with `let` before wrdata):
  vdc1 vdc2 ac      rails and coil node, V
  icoil             coil current into the receiver at AC, A
  il1 il2           load currents of VDC1 and VDC2, A
  rstn              controller reset (the logic runs while it is high)
  isn               SN's current from GND into AC, A
  isp               SP's current from AC into VDC1, A
  hold4 .. hold0    the hold code's buffered bits
  plate4 .. plate0  the hold's plates (plate k is selected while bit k is high)
  vmax vmin         the selectors' outputs
  iclamp ishunt     tank clamp and tank shunt, from AC into VDC2, A (pce bench)
  iclamp2           VDC2 clamp, from VDC2 to GND, A (pce bench)
  iquiet1 iquiet2   currents into the quiet supply taps vdc1q and vdc2q, A (pce bench)
  test ramp         thresholds bench: TEST pin and the ramped rail
  iq1 iq2           iq bench: currents from the two rail supplies
"""
import math
import os
import sys

import numpy as np

F0 = 13.56e6            # carrier, Hz
T0 = 1.0 / F0
VDC1_T = 3.0            # rail targets, V
VDC2_T = 1.2


class MeasureError(Exception):
    """A figure that cannot be measured: never replaced by a default."""


# ---------------------------------------------------------------- reading
def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> numpy array, with 'time' strictly increasing."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as fh:
        header = fh.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: header is not 'time <vectors>'")
        rows = []
        for n, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as exc:
                raise MeasureError(f"{path}:{n}: unparsed line") from exc
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {name: data[:, k] for k, name in enumerate(header)}
    t = out["time"]
    keep = np.concatenate(([True], np.diff(t) > 0))   # ngspice may repeat a break point
    if not np.all(np.diff(t[keep]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return {k: v[keep] for k, v in out.items()}


def need(data, name):
    if name not in data:
        raise MeasureError(f"vector {name} was not written")
    return data[name]


# ---------------------------------------------------------------- primitives
def _check_window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g} .. {t1:g}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g} .. {t1:g} outside the run {t[0]:g} .. {t[-1]:g}")


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, t0, t1):
    return integral(t, y, t0, t1) / (t1 - t0)


def periods(t0, n):
    """The window of n whole carrier periods from t0."""
    if n < 1 or int(n) != n:
        raise MeasureError("a window holds a whole, positive number of periods")
    return t0, t0 + n * T0


def fundamental(t, y, t0, t1):
    """Amplitude of the carrier-frequency component of y over whole periods."""
    n = (t1 - t0) / T0
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise MeasureError("the fundamental needs a whole number of periods")
    w = 2 * math.pi * F0
    a = 2 * mean(t, y * np.cos(w * t), t0, t1)
    b = 2 * mean(t, y * np.sin(w * t), t0, t1)
    return math.hypot(a, b)


def err_pct(value, target):
    return abs(value - target) / target * 100.0


def worst(*values):
    """The largest of several figures (each already a 'worse is larger' figure)."""
    if not values:
        raise MeasureError("nothing to compare")
    return max(values)


def pce_pct(t, v1, i1, v2, i2, vtank, icoil, t0, t1):
    """DC output power over real power into the rectifier at the coil node."""
    pin = mean(t, vtank * icoil, t0, t1)
    if not pin > 0:
        raise MeasureError(f"input power {pin:g} W is not positive")
    pout = mean(t, v1 * i1, t0, t1) + mean(t, v2 * i2, t0, t1)
    return 100.0 * pout / pin, pin, pout


def period_means(t, y, t0, t1):
    """Means over consecutive whole periods from t0 up to t1: (ends, means)."""
    n = int(math.floor((t1 - t0) / T0 + 1e-9))
    if n < 1:
        raise MeasureError("no whole period in the window")
    ends = t0 + T0 * np.arange(1, n + 1)
    means = np.array([mean(t, y, e - T0, e) for e in ends])
    return ends, means


def settle_time(t, y, target, tol_pct, t0, t1):
    """Time from t0 until the one-period mean of y stays within tol of target
    up to t1 (the end of the last period outside the band, less t0).  Raises
    when the last period is still outside: the run was too short to tell."""
    ends, means = period_means(t, y, t0, t1)
    bad = np.abs(means - target) > tol_pct / 100.0 * target
    if bad[-1]:
        raise MeasureError(f"still outside {tol_pct}% of {target} V at {ends[-1]:g} s")
    if not bad.any():
        return 0.0
    last = int(np.nonzero(bad)[0][-1])
    return float(ends[last] - t0)


def crossings(t, y, level):
    """Times where y crosses level: (rising list, falling list), interpolated."""
    s = y - level
    up, down = [], []
    for k in range(len(s) - 1):
        if s[k] < 0 <= s[k + 1] or s[k] <= 0 < s[k + 1]:
            up.append(t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k]))
        elif s[k] > 0 >= s[k + 1] or s[k] >= 0 > s[k + 1]:
            down.append(t[k] + (t[k + 1] - t[k]) * (s[k]) / (s[k] - s[k + 1]))
    return up, down


def sn_conductions(t, isn, t0, t1, on=2e-3, gap=3e-9):
    """SN's conductions that lie wholly inside [t0, t1]: one (forward, reverse)
    charge pair per conduction, in coulombs.  isn is positive while SN carries
    current from GND into AC.  A conduction is a stretch with |isn| above on;
    stretches less than gap apart belong to one conduction (the current passes
    through zero at the reversal)."""
    sel = (t >= t0) & (t <= t1)
    tt, ii = t[sel], isn[sel]
    if len(tt) < 4:
        raise MeasureError("no samples in the window")
    live = np.abs(ii) > on
    edges = np.flatnonzero(np.diff(live.astype(int)))
    starts = [k + 1 for k in edges if live[k + 1]]
    ends = [k for k in edges if live[k]]
    if live[0]:
        starts = [0] + starts
    if live[-1]:
        ends = ends + [len(tt) - 1]
    runs = []
    for a, b in zip(starts, ends):
        if runs and tt[a] - tt[runs[-1][1]] < gap:
            runs[-1][1] = b
        else:
            runs.append([a, b])
    out = []
    for a, b in runs:
        if a == 0 or b == len(tt) - 1:
            continue                      # cut by the window
        seg_t, seg_i = tt[a - 1:b + 2], ii[a - 1:b + 2]
        fwd = np.clip(seg_i, 0, None)
        rev = np.clip(-seg_i, 0, None)
        out.append((float(np.sum(0.5 * (fwd[1:] + fwd[:-1]) * np.diff(seg_t))),
                    float(np.sum(0.5 * (rev[1:] + rev[:-1]) * np.diff(seg_t)))))
    if not out:
        raise MeasureError("SN did not conduct inside the window")
    return out


def sp_charges(t, isp, a, b):
    """SP's forward (AC into VDC1) and reverse charge per carrier period, in
    coulombs, over the whole periods from a up to b."""
    n = int(math.floor((b - a) / T0 + 1e-9))
    if n < 1:
        raise MeasureError("no whole period in the window")
    end = a + n * T0
    forward = integral(t, np.clip(isp, 0.0, None), a, end) / n
    reverse = integral(t, np.clip(-isp, 0.0, None), a, end) / n
    if not forward > 0:
        raise MeasureError("SP did not conduct inside the window")
    return forward, reverse


def selected_plate_max(t, plates, bits, supply, a, b):
    """Highest voltage of any hold plate over [a, b] while its bit, judged
    against half the bits' supply, selects it."""
    sel = (t >= a) & (t <= b)
    top = -math.inf
    for plate, bit in zip(plates, bits):
        on = sel & (bit > 0.5 * supply)
        if on.any():
            top = max(top, float(np.max(plate[on])))
    if top == -math.inf:
        raise MeasureError("no hold plate was selected inside the window")
    return top


def steady_codes(t, code, t0, t1, hold_for=1e-9):
    """The codes that stand for at least hold_for inside [t0, t1]; the short
    states that the five bits pass through while they change are dropped."""
    sel = (t >= t0) & (t <= t1)
    tt, cc = t[sel], code[sel]
    change = np.flatnonzero(np.diff(cc)) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(tt) - 1]))
    kept = [cc[a] for a, b in zip(starts, ends) if tt[b] - tt[a] >= hold_for]
    if not kept:
        raise MeasureError("the hold code never stands still")
    return np.array(kept)


def code_from_bits(bits, supply):
    """The hold code read from its five buffered bits (MSB first), each
    judged against half its supply."""
    if len(bits) != 5:
        raise MeasureError("the hold code has five bits")
    code = np.zeros_like(bits[0])
    for b in bits:
        code = 2 * code + (b > 0.5 * supply)
    return code


def mean_move_mv(t, y, t_step):
    """Move of the rail's mean: 3 to 5 us after a step against the 2 us before
    it (specification, cross-regulation), rounded to whole periods."""
    n_pre = int(round(2e-6 / T0))
    n_post = int(round(2e-6 / T0))
    pre = mean(t, y, t_step - n_pre * T0, t_step)
    a = t_step + 3e-6
    post = mean(t, y, a, a + n_post * T0)
    return 1000.0 * abs(post - pre)


# ---------------------------------------------------------------- benches
def activity(data, a, b):
    """What every whole-receiver bench prints over [a, b]: SN's forward and
    reverse charge per conduction, SP's per period, VMAX's lowest margin over
    VDC1, the highest selected plate, the hold code's range, AC's minimum and
    VDC2's band."""
    t = need(data, "time")
    sel = (t >= a) & (t <= b)
    v1, v2 = need(data, "vdc1"), need(data, "vdc2")
    cond = sn_conductions(t, need(data, "isn"), a, b)
    qf = np.array([c[0] for c in cond])
    qr = np.array([c[1] for c in cond])
    sp_forward, sp_reverse = sp_charges(t, need(data, "isp"), a, b)
    bits = [need(data, f"hold{k}") for k in (4, 3, 2, 1, 0)]
    plates = [need(data, f"plate{k}") for k in (4, 3, 2, 1, 0)]
    code = steady_codes(t, code_from_bits(bits, v2), a, b)
    return {
        "sn_qf_nc": 1e9 * float(qf.mean()),
        "sn_qr_nc": 1e9 * float(qr.mean()),
        "sn_qr_max_nc": 1e9 * float(qr.max()),
        "sp_qf_nc": 1e9 * sp_forward,
        "sp_qr_nc": 1e9 * sp_reverse,
        "vmax_vdc1_min_v": float(np.min((need(data, "vmax") - v1)[sel])),
        "plate_max_v": selected_plate_max(t, plates, bits, v2, a, b),
        "code_min": float(code.min()),
        "code_max": float(code.max()),
        "ac_min_v": float(np.min(need(data, "ac")[sel])),
        "vdc2_min_v": float(np.min(v2[sel])),
        "vdc2_max_v": float(np.max(v2[sel])),
    }


def drift_pct(t, y, a, n, target):
    """Change of a rail's mean from the first to the last n // 2 periods of
    the window of n periods from a, in % of its target."""
    half = n // 2
    if half < 2:
        raise MeasureError("a settle check needs at least four periods")
    first = mean(t, y, a, a + half * T0)
    last = mean(t, y, a + (n - half) * T0, a + n * T0)
    return 100.0 * (last - first) / target


def _rx_common(data, t0, n):
    t = need(data, "time")
    a, b = periods(t0, n)
    v1, v2 = need(data, "vdc1"), need(data, "vdc2")
    m1, m2 = mean(t, v1, a, b), mean(t, v2, a, b)
    d1, d2 = drift_pct(t, v1, a, n, VDC1_T), drift_pct(t, v2, a, n, VDC2_T)
    if max(abs(d1), abs(d2)) > SETTLE_PCT:
        raise MeasureError(f"not settled: the rails' means drift {d1:.2f} % and {d2:.2f} % over the window")
    vtank = need(data, "ac") - v2
    icoil = need(data, "icoil")
    pce, pin, pout = pce_pct(t, v1, need(data, "il1"), v2, need(data, "il2"),
                             vtank, icoil, a, b)
    sel = (t >= a) & (t <= b)
    rst = need(data, "rstn")
    run = sel & (rst > 0.5 * v2)
    if not run.any():
        raise MeasureError("the controller was held in reset over the whole window")
    if np.any(need(data, "fpn")[sel] < 0.5 * v1[sel]):
        raise MeasureError("fp_n fell inside the window: the receiver left normal running")
    figs = {
        "vdc1_mean_v": m1,
        "vdc2_mean_v": m2,
        "vdc1_err_pct": err_pct(m1, VDC1_T),
        "vdc2_err_pct": err_pct(m2, VDC2_T),
        "drift1_pct": d1,
        "drift2_pct": d2,
        "pce_pct": pce,
        "pin_mw": 1e3 * pin,
        "pout_mw": 1e3 * pout,
        "ac_peak_v": float(np.max(data["ac"][sel])),
        "tank_fund_v": fundamental(t, vtank, a, b),
        "vdc2_min_logic_v": float(np.min(v2[run])),
    }
    figs.update(activity(data, a, b))
    figs["rail_err_pct"] = worst(figs["vdc1_err_pct"], figs["vdc2_err_pct"])
    return figs


def bench_function(data):
    return _rx_common(data, RX_FROM, RX_PERIODS)


def losses(data, a, b):
    """Mean power lost in SP, SN, the clamps and shunts and the quiet supply
    taps over [a, b], W."""
    t = need(data, "time")
    ac, v1, v2 = need(data, "ac"), need(data, "vdc1"), need(data, "vdc2")
    clamps = ((ac - v2) * (need(data, "iclamp") + need(data, "ishunt"))
              + v2 * need(data, "iclamp2"))
    quiet = v1 * need(data, "iquiet1") + v2 * need(data, "iquiet2")
    return {
        "sp": mean(t, (ac - v1) * need(data, "isp"), a, b),
        "sn": mean(t, -ac * need(data, "isn"), a, b),
        "clamps": mean(t, clamps, a, b),
        "quiet": mean(t, quiet, a, b),
    }


def bench_pce(data):
    """The steady-state figures and where the input power goes: the rest is
    what the named losses and the output leave of the input."""
    figs = _rx_common(data, RX_FROM, RX_PERIODS)
    parts = losses(data, *periods(RX_FROM, RX_PERIODS))
    for name, watts in parts.items():
        figs[f"loss_{name}_mw"] = 1e3 * watts
    figs["loss_rest_mw"] = figs["pin_mw"] - figs["pout_mw"] - 1e3 * sum(parts.values())
    return figs


def bench_recovery(data):
    t = need(data, "time")
    t_end = t[-1]
    t1 = settle_time(t, need(data, "vdc1"), VDC1_T, 5.0, 0.0, t_end)
    t2 = settle_time(t, need(data, "vdc2"), VDC2_T, 5.0, 0.0, t_end)
    figs = {"t1_us": 1e6 * t1, "t2_us": 1e6 * t2, "t_reg_us": 1e6 * worst(t1, t2)}
    n = int(t_end / 2 / T0)                    # the second half of the run
    figs.update(activity(data, t_end - n * T0, t_end))
    return figs


def regulated_before(t, v1, v2, t_step):
    """Refuses unless every one-period mean of both rails over the 2 us before
    the step lies within 5 % of its target."""
    n = int(round(2e-6 / T0))
    a = t_step - n * T0
    for y, target, name in ((v1, VDC1_T, "VDC1"), (v2, VDC2_T, "VDC2")):
        _, means = period_means(t, y, a, t_step)
        bad = np.abs(means - target) > 0.05 * target
        if bad.any():
            k = int(np.nonzero(bad)[0][0])
            raise MeasureError(f"{name} is not regulated before the step at {t_step:g} s "
                               f"(period mean {means[k]:.3f} V)")


def bench_xreg(data):
    """The step at XREG_STEPS[0] moves VDC2's load (VDC1's mean is judged),
    the one at XREG_STEPS[1] moves VDC1's load (VDC2's mean is judged)."""
    t = need(data, "time")
    v1, v2 = need(data, "vdc1"), need(data, "vdc2")
    s2, s1 = XREG_STEPS
    for s in XREG_STEPS:
        regulated_before(t, v1, v2, s)
    figs = {"dvdc1_mv": mean_move_mv(t, v1, s2), "dvdc2_mv": mean_move_mv(t, v2, s1)}
    figs.update(activity(data, s2 - 2e-6, t[-1]))
    return figs


def thresholds(t, rail, test, design, seg):
    """Rail voltages at which TEST rises and falls inside the time segment
    seg = (t0, t1); returns (rise, fall) errors in % of the design values."""
    sel = (t >= seg[0]) & (t <= seg[1])
    tt, r, s = t[sel], rail[sel], test[sel]
    if len(tt) < 4:
        raise MeasureError("the segment holds no samples")
    up, down = crossings(tt, s, 0.5 * float(np.max(s)))
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"TEST toggled {len(up)} up and {len(down)} down in a segment, not once each")
    rise = float(np.interp(up[0], tt, r))
    fall = float(np.interp(down[0], tt, r))
    top, bottom = float(np.max(r)), float(np.min(r))
    margin = 0.002 * top
    for v in (rise, fall):
        if v > top - margin or v < bottom + margin:
            raise MeasureError(f"TEST switched at {v:.4f} V, the end of the ramp: the threshold lies outside it")
    return rise, fall, err_pct(rise, design[0]), err_pct(fall, design[1])


def bench_iq(data):
    """Mean current drawn from both rail supplies over the last microsecond."""
    t = need(data, "time")
    t1 = t[-1]
    t0 = t1 - 1e-6
    # Vq1 s1 vdc1 0: ngspice's branch current flows from + (supply) to - (rail)
    # through the source, so current drawn by the receiver is positive.
    i1 = mean(t, need(data, "iq1"), t0, t1)
    i2 = mean(t, need(data, "iq2"), t0, t1)
    if not i1 + i2 > 0:
        raise MeasureError(f"the rails deliver no current to ground ({i1 + i2:g} A)")
    return {"iq1_ua": 1e6 * i1, "iq2_ua": 1e6 * i2, "iq_ua": 1e6 * (i1 + i2)}


def bench_thresholds(data):
    """Freewheel-mode thresholds: VDC1's in the first segment (TM = 10), VDC2's
    in the second (TM = 11), against the design values THR_DESIGN."""
    t = need(data, "time")
    test = need(data, "test")
    r1 = thresholds(t, need(data, "vdc1"), test, THR_DESIGN["vdc1"], THR_SEGMENTS[0])
    r2 = thresholds(t, need(data, "vdc2"), test, THR_DESIGN["vdc2"], THR_SEGMENTS[1])
    return {
        "vdc1_rise_v": r1[0], "vdc1_fall_v": r1[1],
        "vdc2_rise_v": r2[0], "vdc2_fall_v": r2[1],
        "thr_err_pct": worst(r1[2], r1[3], r2[2], r2[3]),
    }


def bench_divthr(data):
    """The same four thresholds at block level: comparator 1's output over
    VDC1's ramp, comparator 2's over VDC2's (bench/divthr.spice)."""
    t = need(data, "time")
    r1 = thresholds(t, need(data, "vdc1"), need(data, "o1"), THR_DESIGN["vdc1"], DIV_SEGMENTS[0])
    r2 = thresholds(t, need(data, "vdc2"), need(data, "o2"), THR_DESIGN["vdc2"], DIV_SEGMENTS[1])
    return {
        "vdc1_rise_v": r1[0], "vdc1_fall_v": r1[1],
        "vdc2_rise_v": r2[0], "vdc2_fall_v": r2[1],
        "thr_err_pct": worst(r1[2], r1[3], r2[2], r2[3]),
    }


def bench_bias(data):
    """Self-biased reference start-up: from its rail at 90 % of BIAS_RAIL to
    the output current staying within 10 % of its final value (the mean over
    the last 2 us); 0 when it is there before the rail is."""
    t = need(data, "time")
    rail, iout, itot = need(data, "rail"), need(data, "iout"), need(data, "itot")
    up, _ = crossings(t, rail, 0.9 * BIAS_RAIL)
    if not up:
        raise MeasureError("the rail never reached 90 %")
    t90 = up[0]
    final = mean(t, iout, t[-1] - 2e-6, t[-1])
    if not final > 0:
        raise MeasureError(f"no output current ({final:g} A)")
    bad = np.abs(iout - final) > 0.1 * final
    if bad[-1]:
        raise MeasureError("the current is not settled at the end of the run")
    t_last = float(t[np.nonzero(bad)[0][-1] + 1]) if bad.any() else float(t[0])
    total = mean(t, itot, t[-1] - 2e-6, t[-1])
    return {
        "start_us": 1e6 * max(0.0, t_last - t90),
        "ib_ua": 1e6 * final,
        "idd_ua": 1e6 * (total - 5 * final),
    }


def bench_fpclamp(data):
    """Peaks of both rails from FP_FROM to the end (forced passive)."""
    t = need(data, "time")
    if t[-1] <= FP_FROM:
        raise MeasureError("the run ends before the window")
    sel = t >= FP_FROM
    figs = activity(data, FP_FROM, t[-1])
    figs["vdc1_max_v"] = float(np.max(need(data, "vdc1")[sel]))
    return figs


def count_falls(t, y, level, seg):
    sel = (t >= seg[0]) & (t <= seg[1])
    _, down = crossings(t[sel], y[sel], level)
    return len(down)


def bench_stress(data):
    """Upper bound of any device's voltage, VDC2's peak, and the controller
    resets while forced passive (TM = 01)."""
    t = need(data, "time")
    sel = t >= STRESS_FROM
    ac, v1, v2 = need(data, "ac"), need(data, "vdc1"), need(data, "vdc2")
    hi = np.maximum(np.maximum(ac, v1), need(data, "vmax"))
    lo = np.minimum(np.minimum(ac, 0.0), need(data, "vmin"))
    resets = count_falls(t, need(data, "rstn"), 0.6, STRESS_TM01)
    figs = {
        "vdev_max_v": float(np.max((hi - lo)[sel])),
        "fp_resets": resets,
    }
    figs.update(activity(data, STRESS_FROM, t[-1]))
    return figs


FIGURE_BENCHES = {
    "function": bench_function,
    "pce": bench_pce,
    "rails": bench_function,
    "recovery": bench_recovery,
    "xreg": bench_xreg,
    "iq": bench_iq,
    "thresholds": bench_thresholds,
    "stress": bench_stress,
    "divthr": bench_divthr,
    "bias": bench_bias,
    "fpclamp": bench_fpclamp,
}


def check_run_end(bench, t):
    """Refuses a run that stopped before its deck's stop time (RUN_END): a
    solver stop leaves a shorter file that would otherwise still be read."""
    end = RUN_END[bench]
    if t[-1] < end * (1.0 - 1e-6):
        raise MeasureError(f"the run stopped at {t[-1]:g} s, before its end at {end:g} s")


def main(argv):
    if len(argv) < 2:
        print("usage: rxmeas.py BENCH [file]", file=sys.stderr)
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "rx.dat")
    try:
        data = load(path)
        if bench not in FIGURE_BENCHES:
            raise MeasureError(f"unknown bench {bench}")
        check_run_end(bench, need(data, "time"))
        figs = FIGURE_BENCHES[bench](data)
    except MeasureError as exc:
        print(f"rxmeas: {bench}: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


# The steady-state decks (function, pce, rails; bench/rx_run.inc) start at
# the regulated operating point with the hold code preset, settle 0.5 us and
# measure 10 whole periods; the rails' means may drift at most SETTLE_PCT of
# their targets from the window's first half to its second.  0.75 % over
# halves five periods apart allows the same drift rate as 1 % did over the
# 13-period window used before.
RX_FROM = 0.5e-6
RX_PERIODS = 10
SETTLE_PCT = 0.75
# The xreg deck's step times (bench/xreg.spice): VDC2's load, then VDC1's.
XREG_STEPS = (2.5e-6, 7.5e-6)
# The thresholds deck's segments: TM = 10 ramps VDC1, TM = 11 ramps VDC2.
THR_SEGMENTS = ((1.0e-6, 5.0e-6), (6.0e-6, 10.0e-6))
# Design values (rising, falling) at the rail, from the nominal divider ratios,
# VREF = 0.6 V and the hysteresis network (ip/div1.spice, ip/div2.spice,
# ip/regcmp.spice state their derivation).
THR_DESIGN = {"vdc1": (3.0755, 3.0296), "vdc2": (1.2092, 1.1910)}
# The bias deck's rail (VDC1's target, ramped 0 -> 3.0 V in 1 us).
BIAS_RAIL = 3.0
# The divthr deck's segments: VDC1's ramp, then VDC2's.
DIV_SEGMENTS = ((0.5e-6, 40.0e-6), (40.5e-6, 80.0e-6))
# The fpclamp deck: peaks from 1 us (after the start from .ic).
FP_FROM = 1.0e-6
# The stress deck: figures from 0.2 us (after the .ic start), TM = 01 from 2.0 to 3.5 us.
STRESS_FROM = 0.2e-6
STRESS_TM01 = (2.1e-6, 3.5e-6)
# Each deck's stop time (its tran line).
RUN_END = {
    "function": RX_FROM + RX_PERIODS / F0, "pce": RX_FROM + RX_PERIODS / F0,
    "rails": RX_FROM + RX_PERIODS / F0, "recovery": 6.6e-6, "xreg": 12.52e-6,
    "iq": 3.0e-6, "thresholds": 10.0e-6, "stress": 6.6e-6, "divthr": 80.0e-6,
    "bias": 10.0e-6, "fpclamp": 2.5e-6,
}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
