"""Known-answer tests of the whole-receiver measurements (bench/rxmeas.py).

Each signal here has a figure that can be written down by hand; the
tolerances are tight enough to catch a factor of 2, a swapped edge or a sign.
"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import rxmeas as rx  # noqa: E402

T0 = rx.T0
W = 2 * math.pi * rx.F0


def grid(t_end, n=20000, jitter=True):
    """A non-uniform time grid like a transient's."""
    rng = np.random.default_rng(7)
    t = np.linspace(0.0, t_end, n)
    if jitter:
        t[1:-1] += (rng.random(n - 2) - 0.5) * (t[1] - t[0]) * 0.4
    return t


def write(path, cols):
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*[cols[n] for n in names]):
            fh.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def sn_pulses(t, qf=0.6e-9, qr=0.25e-9, start=0.45, width=0.25):
    """SN's current: in each period a forward half-sine then a reverse one,
    with set charges (a half-sine of peak I over time w carries 2 I w / pi)."""
    ph = (t / T0) % 1.0
    w = width * T0
    i_f = qf * math.pi / (2 * w)
    i_r = qr * math.pi / (2 * w)
    x = (ph - start) * T0
    fwd = np.where((x >= 0) & (x < w), i_f * np.sin(math.pi * x / w), 0.0)
    y = x - w
    rev = np.where((y >= 0) & (y < w), -i_r * np.sin(math.pi * y / w), 0.0)
    return fwd + rev


def hold_bits(t, code, supply=1.2):
    """Five buffered bits (hold4 .. hold0) of a code that may vary in time,
    and their plates: plate k at 0.1 (k + 1) V while selected, 2.5 V while not."""
    code = np.broadcast_to(np.asarray(code), t.shape)
    out = {}
    for k in range(5):
        on = (code >> k) & 1
        out[f"hold{k}"] = np.where(on, supply, 0.0)
        out[f"plate{k}"] = np.where(on, 0.1 * (k + 1), 2.5)
    return out


def sp_pulses(t, qf=0.3e-9, qr=0.1e-9, start=0.0, width=0.2):
    """SP's current: a forward half-sine then a reverse one each period, with
    set charges, clear of SN's."""
    return sn_pulses(t, qf=qf, qr=qr, start=start, width=width)


def sp_and_vmax(t, vdc1, margin=-0.2):
    """SP's pulses and a VMAX that dips margin below VDC1 once a period."""
    dip = np.where(np.sin(W * t) > 0.99, margin, 0.05)
    return {"isp": sp_pulses(t), "vmax": vdc1 + dip}


def receiver_case(v1=3.0, v2=1.2, r1=1500.0, r2=480.0, amp=1.8, icoil_amp=0.02,
                  phase=0.0, t_end=3.2e-6):
    """A receiver in steady state: DC rails with a one-period ripple, a sine
    tank, a coil current at a set phase to it, SN's pulses and a hold code
    that moves between 17 and 21."""
    t = grid(t_end)
    rip = 0.05 * np.sin(W * t)                  # zero mean over whole periods
    vdc1 = v1 + rip
    vdc2 = v2 + 0.5 * rip
    vac = vdc2 + amp * np.sin(W * t)
    ic = icoil_amp * np.sin(W * t + phase)
    code = np.where(t < 1.0e-6, 17, 21)
    case = {
        "time": t, "vdc1": vdc1, "vdc2": vdc2, "ac": vac, "icoil": ic,
        "il1": vdc1 / r1, "il2": vdc2 / r2, "rstn": np.full_like(t, 1.2),
        "isn": sn_pulses(t), "fpn": vdc1.copy(),
    }
    case.update(hold_bits(t, code))
    case.update(sp_and_vmax(t, vdc1))
    return case


def pce_case(sp=(1e-3, 4e-3), sn=(0.0, -3e-3), clamp=(0.2e-3, 0.5e-3), clamp2=0.25e-3,
             quiet=(100e-6, 200e-6)):
    """A steady receiver case for the loss figures: SP, SN, the tank clamp and
    the tank shunt each carry DC plus a sine in phase with the tank, given as
    (DC, peak) in A; clamp2 (the VDC2 clamp) and the quiet taps carry DC."""
    case = receiver_case()
    t = case["time"]
    s = np.sin(W * t)
    case["isp"] = sp[0] + sp[1] * s
    case["isn"] = sn[0] + sn[1] * s
    case["iclamp"] = clamp[0] + clamp[1] * s
    case["ishunt"] = clamp[0] + clamp[1] * s
    case["iclamp2"] = np.full_like(t, clamp2)
    case["iquiet1"] = np.full_like(t, quiet[0])
    case["iquiet2"] = np.full_like(t, quiet[1])
    return case


def test_mean_of_sine_over_whole_periods_is_its_offset():
    t = grid(2e-6)
    y = 0.7 + 0.3 * np.sin(W * t)
    a, b = rx.periods(0.3e-6, 20)
    assert rx.mean(t, y, a, b) == pytest.approx(0.7, abs=2e-4)


def test_fundamental_amplitude_and_not_the_offset():
    t = grid(2e-6)
    y = 0.5 + 1.8 * np.sin(W * t + 0.4) + 0.3 * np.sin(3 * W * t)
    a, b = rx.periods(0.1e-6, 20)
    assert rx.fundamental(t, y, a, b) == pytest.approx(1.8, rel=2e-3)


def test_fundamental_needs_whole_periods():
    t = grid(2e-6)
    with pytest.raises(rx.MeasureError):
        rx.fundamental(t, np.sin(W * t), 0.1e-6, 0.1e-6 + 10.5 * T0)


def test_pce_known_ratio():
    # input power = 0.5 * 1.8 V * 20 mA * cos(phase); output = 9.0/1500*3 + 1.2^2/480
    case = receiver_case(phase=0.0, icoil_amp=0.02)
    t = case["time"]
    a, b = rx.periods(1e-6, 27)
    pce, pin, pout = rx.pce_pct(t, case["vdc1"], case["il1"], case["vdc2"],
                                case["il2"], case["ac"] - case["vdc2"], case["icoil"], a, b)
    p_in = 0.5 * 1.8 * 0.02
    p_out = (3.0 ** 2 + 0.05 ** 2 / 2) / 1500 + (1.2 ** 2 + 0.025 ** 2 / 2) / 480
    assert pin == pytest.approx(p_in, rel=2e-3)
    assert pout == pytest.approx(p_out, rel=2e-3)
    assert pce == pytest.approx(100 * p_out / p_in, rel=3e-3)


def test_pce_refuses_negative_input_power():
    case = receiver_case(phase=math.pi)          # coil current reversed: power flows out
    t = case["time"]
    a, b = rx.periods(1e-6, 27)
    with pytest.raises(rx.MeasureError):
        rx.pce_pct(t, case["vdc1"], case["il1"], case["vdc2"], case["il2"],
                   case["ac"] - case["vdc2"], case["icoil"], a, b)


@pytest.mark.parametrize("v1,v2,expect", [
    (3.12, 1.2, 4.0),      # VDC1 worse
    (3.0, 1.26, 5.0),      # VDC2 worse
    (2.88, 1.17, 4.0),     # both low, VDC1 worse
    (3.03, 1.14, 5.0),     # both off, VDC2 worse
])
def test_function_rail_error_picks_the_worse_rail_either_way(v1, v2, expect):
    figs = rx.bench_function(receiver_case(v1=v1, v2=v2))
    assert figs["rail_err_pct"] == pytest.approx(expect, abs=0.02)
    assert figs["tank_fund_v"] == pytest.approx(1.8, rel=3e-3)


def test_function_prints_sn_charges_code_range_and_vdc2_band():
    figs = rx.bench_function(receiver_case())
    assert figs["sn_qf_nc"] == pytest.approx(0.6, rel=0.02)
    assert figs["sn_qr_nc"] == pytest.approx(0.25, rel=0.02)
    assert figs["code_min"] == 17 and figs["code_max"] == 21
    assert figs["vdc2_max_v"] == pytest.approx(1.2 + 0.025, abs=1e-3)
    assert figs["vdc2_min_v"] == pytest.approx(1.2 - 0.025, abs=1e-3)
    assert figs["ac_min_v"] == pytest.approx(1.2 - 0.025 - 1.8, abs=0.005)


def test_sn_charges_forward_and_reverse_not_swapped():
    t = grid(1e-6)
    cond = rx.sn_conductions(t, sn_pulses(t, qf=0.3e-9, qr=0.5e-9), 0.0, 1e-6)
    assert len(cond) in (12, 13)               # whole conductions only
    assert all(c[0] == pytest.approx(0.3e-9, rel=0.02) for c in cond)
    assert all(c[1] == pytest.approx(0.5e-9, rel=0.02) for c in cond)
    with pytest.raises(rx.MeasureError):
        rx.sn_conductions(t, np.zeros_like(t), 0.0, 1e-6)


def test_sp_charges_per_period_not_swapped():
    t = grid(2e-6)
    a = 0.13e-6
    for qf, qr in ((0.3e-9, 0.05e-9), (0.05e-9, 0.3e-9)):
        forward, reverse = rx.sp_charges(t, sp_pulses(t, qf=qf, qr=qr), a, a + 12.6 * T0)
        assert forward == pytest.approx(qf, rel=0.01)
        assert reverse == pytest.approx(qr, rel=0.01)


def test_sp_charges_count_a_second_firing_in_the_period():
    t = grid(2e-6)
    isp = sp_pulses(t, qf=0.2e-9, qr=0.0) + sp_pulses(t, qf=0.1e-9, qr=0.12e-9, start=0.5)
    forward, reverse = rx.sp_charges(t, isp, 0.1e-6, 1.9e-6)
    assert forward == pytest.approx(0.3e-9, rel=0.01)
    assert reverse == pytest.approx(0.12e-9, rel=0.01)
    with pytest.raises(rx.MeasureError):
        rx.sp_charges(t, np.zeros_like(t), 0.1e-6, 1.9e-6)
    with pytest.raises(rx.MeasureError):
        rx.sp_charges(t, isp, 0.1e-6, 0.1e-6 + 0.9 * T0)


def test_selected_plate_max_picks_the_higher_selected_plate_either_way():
    t = np.linspace(0, 100e-9, 101)
    on, off = np.full_like(t, 1.2), np.zeros_like(t)
    high, low, idle = np.full_like(t, 1.7), np.full_like(t, 0.4), np.full_like(t, 2.9)
    assert rx.selected_plate_max(t, [high, low], [on, on], 1.2, 0, 100e-9) == pytest.approx(1.7)
    assert rx.selected_plate_max(t, [low, high], [on, on], 1.2, 0, 100e-9) == pytest.approx(1.7)
    assert rx.selected_plate_max(t, [idle, low], [off, on], 1.2, 0, 100e-9) == pytest.approx(0.4)
    assert rx.selected_plate_max(t, [low, idle], [on, off], 1.2, 0, 100e-9) == pytest.approx(0.4)
    half = np.full_like(t, 0.5)                          # below half of its 1.2 V supply
    assert rx.selected_plate_max(t, [idle, low], [half, on], 1.2, 0, 100e-9) == pytest.approx(0.4)
    # the plate is high only where its bit is off, and outside the window
    bit = np.where(t < 50e-9, 1.2, 0.0)
    plate = np.where(t < 50e-9, 0.3, 2.0)
    plate[5] = 2.2
    assert rx.selected_plate_max(t, [plate], [bit], 1.2, 10e-9, 100e-9) == pytest.approx(0.3)
    with pytest.raises(rx.MeasureError):
        rx.selected_plate_max(t, [idle, idle], [off, off], 1.2, 0, 100e-9)


def test_function_prints_sp_charges_vmax_margin_and_selected_plates():
    case = receiver_case()
    figs = rx.bench_function(case)
    assert figs["sp_qf_nc"] == pytest.approx(0.3, rel=0.01)
    assert figs["sp_qr_nc"] == pytest.approx(0.1, rel=0.01)
    assert figs["vmax_vdc1_min_v"] == pytest.approx(-0.2, abs=1e-9)
    assert figs["plate_max_v"] == pytest.approx(0.5, abs=1e-9)      # codes 17 and 21 hold bit 4
    case.update(hold_bits(case["time"], 6))
    case["vmax"] = case["vdc1"] + 0.07
    figs = rx.bench_function(case)
    assert figs["plate_max_v"] == pytest.approx(0.3, abs=1e-9)
    assert figs["vmax_vdc1_min_v"] == pytest.approx(0.07, abs=1e-9)


def test_pce_loss_breakdown_known_answers():
    figs = rx.bench_pce(pce_case())
    # (AC - VDC1) = -1.8 + 1.775 sin, AC = 1.2 + 1.825 sin, the tank 1.8 sin
    assert figs["loss_sp_mw"] == pytest.approx(-1.8 * 1.0 + 0.5 * 1.775 * 4.0, rel=3e-3)
    assert figs["loss_sn_mw"] == pytest.approx(0.5 * 1.825 * 3.0, rel=3e-3)
    assert figs["loss_clamps_mw"] == pytest.approx(2 * 0.5 * 1.8 * 0.5 + 1.2 * 0.25, rel=3e-3)
    assert figs["loss_quiet_mw"] == pytest.approx(3.0 * 0.1 + 1.2 * 0.2, rel=3e-3)
    named = sum(figs[f"loss_{k}_mw"] for k in ("sp", "sn", "clamps", "quiet", "rest"))
    assert named + figs["pout_mw"] == pytest.approx(figs["pin_mw"], rel=1e-9)
    assert figs["pin_mw"] == pytest.approx(18.0, rel=2e-3)
    p_out = 1e3 * ((3.0 ** 2 + 0.05 ** 2 / 2) / 1500 + (1.2 ** 2 + 0.025 ** 2 / 2) / 480)
    assert figs["loss_rest_mw"] == pytest.approx(
        18.0 - p_out - (1.75 + 2.7375 + 1.2 + 0.54), abs=0.05)


def test_pce_losses_follow_each_current_alone():
    zero = (0.0, 0.0)
    figs = rx.bench_pce(pce_case(clamp=zero, clamp2=0.0, quiet=(0.0, 1e-3)))
    assert figs["loss_quiet_mw"] == pytest.approx(1.2, rel=1e-3)       # VDC2's tap, not VDC1's
    assert figs["loss_clamps_mw"] == pytest.approx(0.0, abs=1e-9)
    figs = rx.bench_pce(pce_case(clamp=zero, clamp2=-1e-3, quiet=(0.0, 0.0)))
    assert figs["loss_clamps_mw"] == pytest.approx(-1.2, rel=1e-3)
    assert figs["loss_quiet_mw"] == pytest.approx(0.0, abs=1e-9)
    # a DC step in SP's current (AC into VDC1) against -1.8 V, in SN's
    # (GND into AC) against -1.2 V
    base = rx.bench_pce(pce_case(sp=(0.0, 2e-3), sn=(0.5e-3, -3e-3)))
    step = rx.bench_pce(pce_case(sp=(-1e-3, 2e-3), sn=(-0.5e-3, -3e-3)))
    assert step["loss_sp_mw"] - base["loss_sp_mw"] == pytest.approx(1.8, rel=1e-3)
    assert step["loss_sn_mw"] - base["loss_sn_mw"] == pytest.approx(1.2, rel=1e-3)


def test_pce_needs_every_loss_vector(tmp_path):
    for name in ("isp", "iclamp", "ishunt", "iclamp2", "iquiet1", "iquiet2"):
        case = pce_case()
        del case[name]
        with pytest.raises(rx.MeasureError):
            rx.bench_pce(case)
    case = pce_case()
    del case["iquiet2"]
    path = tmp_path / "rx.dat"
    write(path, case)
    assert rx.main(["rxmeas.py", "pce", str(path)]) == 1
    assert rx.main(["rxmeas.py", "function", str(path)]) == 0


def test_pce_prints_the_breakdown(tmp_path, capsys):
    path = tmp_path / "rx.dat"
    write(path, pce_case())
    assert rx.main(["rxmeas.py", "pce", str(path)]) == 0
    printed = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    for name in ("pin_mw", "loss_sp_mw", "loss_sn_mw", "loss_clamps_mw", "loss_quiet_mw",
                 "loss_rest_mw", "sp_qf_nc", "sp_qr_nc", "vmax_vdc1_min_v", "plate_max_v"):
        assert name in printed
    assert float(printed["loss_quiet_mw"]) == pytest.approx(0.54, rel=1e-3)


def test_code_from_bits_msb_first():
    t = np.linspace(0, 1, 8)
    bits = hold_bits(t, np.array([0, 1, 2, 4, 8, 16, 19, 31]))
    code = rx.code_from_bits([bits[f"hold{k}"] for k in (4, 3, 2, 1, 0)], np.full_like(t, 1.2))
    assert list(code) == [0, 1, 2, 4, 8, 16, 19, 31]
    with pytest.raises(rx.MeasureError):
        rx.code_from_bits([bits["hold0"]], 1.2)


def test_code_range_ignores_the_bits_passing_states():
    t = np.linspace(0, 100e-9, 10001)
    code = np.where(t < 50e-9, 15, 16)
    code = np.where((t > 50e-9) & (t < 50.2e-9), 31, code)     # 01111 -> 11111 -> 10000
    kept = rx.steady_codes(t, code, 0, 100e-9)
    assert list(kept) == [15, 16]
    with pytest.raises(rx.MeasureError):
        rx.steady_codes(t, (np.arange(len(t)) % 7), 0, 100e-9)


def test_function_refuses_a_drifting_rail():
    case = receiver_case()
    t = case["time"]
    case["vdc1"] = case["vdc1"] + 0.08 * (t - 0.5e-6) / 1e-6     # 80 mV/us still rising
    with pytest.raises(rx.MeasureError, match="not settled"):
        rx.bench_function(case)


def test_function_refuses_forced_passive_in_the_window():
    case = receiver_case()
    t = case["time"]
    case["fpn"] = np.where((t > 1.0e-6) & (t < 1.05e-6), 0.0, case["fpn"])
    with pytest.raises(rx.MeasureError, match="fp_n"):
        rx.bench_function(case)


def test_function_needs_sn_current_and_code():
    for name in ("isn", "hold3", "fpn", "isp", "vmax", "plate2"):
        case = receiver_case()
        del case[name]
        with pytest.raises(rx.MeasureError):
            rx.bench_function(case)


def test_function_needs_the_logic_running():
    case = receiver_case()
    case["rstn"] = np.zeros_like(case["time"])
    with pytest.raises(rx.MeasureError):
        rx.bench_function(case)


def test_settle_time_of_a_step_and_of_a_late_rail():
    t = grid(8e-6, n=40000)
    rail = np.where(t < 2.5e-6, 2.5, 3.0) + 0.02 * np.sin(W * t)
    ts = rx.settle_time(t, rail, 3.0, 5.0, 0.0, t[-1])
    assert 2.5e-6 - T0 <= ts <= 2.5e-6 + T0   # one-period means: within a period
    late = np.where(t < 4.0e-6, 1.0, 1.2)
    extra = {"ac": 1.2 + 1.8 * np.sin(W * t), "isn": sn_pulses(t)}
    extra.update(hold_bits(t, 20))
    extra.update(sp_and_vmax(t, 3.0))
    data = {"time": t, "vdc1": rail, "vdc2": late, **extra}
    figs = rx.bench_recovery(data)
    assert figs["t_reg_us"] == pytest.approx(figs["t2_us"])
    assert 4.0 - 1e6 * T0 <= figs["t_reg_us"] <= 4.0 + 1e6 * T0
    data = {"time": t, "vdc1": late * 2.5, "vdc2": rail * 0.4, **extra}
    figs = rx.bench_recovery(data)                # the other rail late: order swapped
    assert figs["t_reg_us"] == pytest.approx(figs["t1_us"])
    assert 4.0 - 1e6 * T0 <= figs["t_reg_us"] <= 4.0 + 1e6 * T0


def test_settle_time_refuses_a_run_that_ends_outside():
    t = grid(4e-6)
    with pytest.raises(rx.MeasureError):
        rx.settle_time(t, np.full_like(t, 2.0), 3.0, 5.0, 0.0, t[-1])


def test_mean_move_after_a_step():
    t = grid(10e-6, n=60000)
    y = 3.0 + np.where(t > 3e-6, -0.04, 0.0) + 0.1 * np.sin(W * t)
    assert rx.mean_move_mv(t, y, 3e-6) == pytest.approx(40.0, abs=0.5)


def xreg_case(d1=-0.030, d2=0.010):
    """VDC2's load steps at 2.5 us (VDC1 moves by d1), VDC1's at 7.5 us (VDC2
    moves by d2); both rails regulated before each step."""
    t = grid(12.6e-6, n=80000)
    v1 = 3.0 + np.where(t > 2.5e-6, d1, 0.0) + 0.05 * np.sin(W * t)
    v2 = 1.2 + np.where(t > 7.5e-6, d2, 0.0) + 0.02 * np.sin(W * t)
    data = {"time": t, "vdc1": v1, "vdc2": v2, "ac": v2 + 1.8 * np.sin(W * t),
            "isn": sn_pulses(t)}
    data.update(hold_bits(t, 20))
    data.update(sp_and_vmax(t, v1))
    return data


def test_xreg_judges_each_rail_at_the_other_rails_step():
    figs = rx.bench_xreg(xreg_case(d1=-0.030, d2=0.010))
    assert figs["dvdc1_mv"] == pytest.approx(30.0, abs=0.5)
    assert figs["dvdc2_mv"] == pytest.approx(10.0, abs=0.5)
    figs = rx.bench_xreg(xreg_case(d1=0.004, d2=-0.020))
    assert figs["dvdc1_mv"] == pytest.approx(4.0, abs=0.5)
    assert figs["dvdc2_mv"] == pytest.approx(20.0, abs=0.5)


def test_xreg_refuses_unregulated_rails_before_a_step():
    data = xreg_case()
    t = data["time"]
    low = (t > 1.0e-6) & (t < 1.2e-6)               # VDC1 2.7 V for three periods before the first step
    data["vdc1"] = np.where(low, data["vdc1"] - 0.3, data["vdc1"])
    with pytest.raises(rx.MeasureError, match="not regulated"):
        rx.bench_xreg(data)
    data = xreg_case()
    late = (t > 7.0e-6) & (t < 7.3e-6)              # VDC2 high before the second step
    data["vdc2"] = np.where(late, data["vdc2"] + 0.08, data["vdc2"])
    with pytest.raises(rx.MeasureError, match="VDC2 is not regulated"):
        rx.bench_xreg(data)


def test_thresholds_rise_and_fall_not_swapped():
    t = np.linspace(0, 4e-6, 4001)
    rail = np.interp(t, [0, 2e-6, 4e-6], [2.8, 3.1, 2.8])
    test = np.where(((t < 2e-6) & (rail > 3.0)) | ((t >= 2e-6) & (rail > 2.9)), 1.2, 0.0)
    rise, fall, erise, efall = rx.thresholds(t, rail, test, (3.0, 2.9), (0, 4e-6))
    assert rise == pytest.approx(3.0, abs=1e-3)
    assert fall == pytest.approx(2.9, abs=1e-3)
    assert erise == pytest.approx(0.0, abs=0.05) and efall == pytest.approx(0.0, abs=0.05)
    _, _, erise, efall = rx.thresholds(t, rail, test, (2.9, 3.0), (0, 4e-6))
    assert erise == pytest.approx(100 * 0.1 / 2.9, abs=0.05)
    assert efall == pytest.approx(100 * 0.1 / 3.0, abs=0.05)


def test_thresholds_refuse_a_switch_at_the_ramps_turn():
    t = np.linspace(0, 4e-6, 4001)
    rail = np.interp(t, [0, 2e-6, 4e-6], [2.8, 3.1, 2.8])
    test = np.where((t > 2e-6) & (rail > 2.9), 1.2, 0.0)   # switches only where the ramp turns
    with pytest.raises(rx.MeasureError, match="end of the ramp"):
        rx.thresholds(t, rail, test, (3.2, 2.9), (0, 4e-6))


def test_thresholds_refuse_chatter():
    t = np.linspace(0, 4e-6, 4001)
    rail = np.interp(t, [0, 2e-6, 4e-6], [2.8, 3.1, 2.8])
    test = np.where(np.sin(W * t) > 0, 1.2, 0.0)
    with pytest.raises(rx.MeasureError):
        rx.thresholds(t, rail, test, (3.0, 2.9), (0, 4e-6))


def test_load_reads_a_file_and_refuses_garbage(tmp_path):
    case = receiver_case()
    good = tmp_path / "rx.dat"
    write(good, case)
    assert rx.main(["rxmeas.py", "function", str(good)]) == 0
    assert rx.main(["rxmeas.py", "function", str(tmp_path / "missing.dat")]) == 1
    bad = tmp_path / "bad.dat"
    text = good.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    bad.write_text("\n".join(text) + "\n")
    assert rx.main(["rxmeas.py", "function", str(bad)]) == 1
    short = tmp_path / "short.dat"
    short.write_text("\n".join(good.read_text().splitlines()[:2000]) + "\n")
    assert rx.main(["rxmeas.py", "function", str(short)]) == 1     # window outside the run
    nohead = tmp_path / "nohead.dat"
    nohead.write_text("\n".join(good.read_text().splitlines()[1:]) + "\n")
    assert rx.main(["rxmeas.py", "function", str(nohead)]) == 1
    assert rx.main(["rxmeas.py", "nobench", str(good)]) == 1


def test_missing_vector_fails(tmp_path):
    case = receiver_case()
    del case["icoil"]
    path = tmp_path / "rx.dat"
    write(path, case)
    assert rx.main(["rxmeas.py", "function", str(path)]) == 1


def test_iq_sums_both_rails_and_refuses_a_reversed_sum():
    t = grid(3e-6)
    data = {"time": t, "iq1": np.full_like(t, 150e-6), "iq2": np.full_like(t, -20e-6)}
    figs = rx.bench_iq(data)
    assert figs["iq_ua"] == pytest.approx(130.0, abs=0.1)
    assert figs["iq1_ua"] == pytest.approx(150.0, abs=0.1)
    data = {"time": t, "iq1": np.full_like(t, -150e-6), "iq2": np.full_like(t, 20e-6)}
    with pytest.raises(rx.MeasureError):
        rx.bench_iq(data)


def threshold_case(d1, d2):
    """Ramps across rising and falling thresholds d1 = (rise, fall) of VDC1
    in the first segment and d2 of VDC2 in the second."""
    t = np.linspace(0, 10e-6, 10001)
    v1 = np.interp(t, [0, 1e-6, 3e-6, 5e-6, 5.3e-6, 10e-6], [2.90, 2.90, 3.20, 2.90, 3.0, 3.0])
    v2 = np.interp(t, [0, 5.5e-6, 5.7e-6, 6e-6, 8e-6, 10e-6], [1.2, 1.2, 1.1, 1.1, 1.24, 1.1])
    up1 = (t < 3e-6) & (v1 > d1[0]) | (t >= 3e-6) & (t < 5e-6) & (v1 > d1[1])
    up2 = (t >= 6e-6) & (t < 8e-6) & (v2 > d2[0]) | (t >= 8e-6) & (v2 > d2[1])
    test = np.where(up1 | up2, 1.2, 0.0)
    return {"time": t, "vdc1": v1, "vdc2": v2, "test": test}


def test_thresholds_bench_finds_each_of_four_and_the_worst():
    d = rx.THR_DESIGN
    data = threshold_case(d["vdc1"], d["vdc2"])
    figs = rx.bench_thresholds(data)
    assert figs["vdc1_rise_v"] == pytest.approx(d["vdc1"][0], abs=2e-3)
    assert figs["vdc2_fall_v"] == pytest.approx(d["vdc2"][1], abs=2e-3)
    assert figs["thr_err_pct"] < 0.2
    # VDC1's rising threshold 2% high, VDC2's falling 1% low: the worst is 2%
    data = threshold_case((d["vdc1"][0] * 1.02, d["vdc1"][1]), (d["vdc2"][0], d["vdc2"][1] * 0.99))
    assert rx.bench_thresholds(data)["thr_err_pct"] == pytest.approx(2.0, abs=0.1)
    # the same errors on the other rail's thresholds: still 2%
    data = threshold_case((d["vdc1"][0], d["vdc1"][1] * 0.99), (d["vdc2"][0] * 1.02, d["vdc2"][1]))
    assert rx.bench_thresholds(data)["thr_err_pct"] == pytest.approx(2.0, abs=0.1)


def test_stress_bound_and_resets():
    t = grid(9e-6, n=30000)
    ac = 1.2 + 2.0 * np.sin(W * t)                   # -0.8 .. 3.2 V
    v1 = np.full_like(t, 3.1)
    v2 = np.full_like(t, 1.25)
    vmax = np.maximum(ac, v1)
    vmin = np.minimum(ac, 0)
    rstn = np.where((t > 3e-6) & (t < 3.4e-6), 0.0, 1.2)    # one reset inside TM = 01
    data = {"time": t, "ac": ac, "vdc1": v1, "vdc2": v2, "vmin": vmin, "rstn": rstn,
            "isn": sn_pulses(t), "isp": sp_pulses(t)}
    data.update(hold_bits(t, 31))
    data["vmax"] = vmax
    figs = rx.bench_stress(data)
    assert figs["vdev_max_v"] == pytest.approx(3.1 + 0.8, abs=0.01)
    assert figs["vdc2_max_v"] == pytest.approx(1.25, abs=1e-6)
    assert figs["fp_resets"] == 1
    assert figs["code_max"] == 31
    data["rstn"] = np.full_like(t, 1.2)
    assert rx.bench_stress(data)["fp_resets"] == 0


def test_divthr_reads_each_comparator_on_its_own_rail():
    d = rx.THR_DESIGN
    t = np.linspace(0, 80e-6, 16001)
    v1 = np.interp(t, [0, 20e-6, 40e-6, 40.01e-6, 80e-6], [2.95, 3.15, 2.95, 3.0, 3.0])
    v2 = np.interp(t, [0, 40e-6, 40.01e-6, 60e-6, 80e-6], [1.2, 1.2, 1.10, 1.22, 1.10])
    o1 = np.where((t < 20e-6) & (v1 > d["vdc1"][0]) | (t >= 20e-6) & (v1 > d["vdc1"][1]), 1.2, 0.0)
    # comparator 2: its falling threshold 1.5 % low, the worst of the four
    o2 = np.where((t < 60e-6) & (v2 > d["vdc2"][0]) | (t >= 60e-6) & (v2 > d["vdc2"][1] * 0.985), 1.2, 0.0)
    data = {"time": t, "vdc1": v1, "vdc2": v2, "o1": o1, "o2": o2}
    figs = rx.bench_divthr(data)
    assert figs["vdc1_rise_v"] == pytest.approx(d["vdc1"][0], abs=2e-3)
    assert figs["thr_err_pct"] == pytest.approx(1.5, abs=0.1)
    data["o1"], data["o2"] = o2, o1          # outputs swapped: no single crossing pair where expected
    with pytest.raises(rx.MeasureError):
        rx.bench_divthr(data)


def bias_case(t_settle, final=5e-6):
    t = np.linspace(0, 10e-6, 5001)
    rail = np.interp(t, [0, 0.1e-6, 1.1e-6, 10e-6], [0, 0, 3.0, 3.0])
    iout = np.where(t < t_settle, final * 0.3, final)
    itot = 5 * iout + 10e-6
    return {"time": t, "rail": rail, "iout": iout, "itot": itot}


def test_bias_start_time_from_90_percent():
    t90 = 0.1e-6 + 0.9e-6                     # the ramp reaches 2.7 V at 1.0 us
    figs = rx.bench_bias(bias_case(2.5e-6))
    assert figs["start_us"] == pytest.approx(1e6 * (2.5e-6 - t90), abs=0.01)
    assert figs["ib_ua"] == pytest.approx(5.0, abs=1e-3)
    assert figs["idd_ua"] == pytest.approx(10.0, abs=1e-3)
    assert rx.bench_bias(bias_case(0.5e-6))["start_us"] == 0.0   # settled before the rail


def test_bias_refuses_no_current_and_no_settling():
    with pytest.raises(rx.MeasureError):
        rx.bench_bias(bias_case(2.5e-6, final=0.0))
    case = bias_case(2.5e-6)
    case["iout"] = case["iout"] * (1 + 0.5 * (case["time"] > 9.5e-6))
    with pytest.raises(rx.MeasureError):
        rx.bench_bias(case)


def test_fpclamp_peaks_after_the_start_only():
    t = grid(2.5e-6)
    v2 = 1.25 + 0.03 * np.sin(W * t)
    v2[t < 0.5e-6] = 1.40                  # the start, before the window: ignored
    v1 = np.full_like(t, 3.1)
    data = {"time": t, "vdc1": v1, "vdc2": v2, "ac": v2 + 1.8 * np.sin(W * t), "isn": sn_pulses(t)}
    data.update(hold_bits(t, 20))
    data.update(sp_and_vmax(t, v1))
    figs = rx.bench_fpclamp(data)
    assert figs["vdc2_max_v"] == pytest.approx(1.28, abs=1e-3)
    assert figs["vdc1_max_v"] == pytest.approx(3.1, abs=1e-9)
    early = {k: v[t < 0.9e-6] for k, v in data.items()}
    with pytest.raises(rx.MeasureError):
        rx.bench_fpclamp(early)


def test_a_run_that_stopped_early_is_refused(tmp_path):
    t = grid(6.6e-6, n=30000)
    ac = 1.2 + 2.0 * np.sin(W * t)
    data = {"time": t, "ac": ac, "vdc1": np.full_like(t, 3.0), "vdc2": np.full_like(t, 1.2),
            "vmax": np.maximum(ac, 3.0), "vmin": np.minimum(ac, 0), "rstn": np.full_like(t, 1.2),
            "isn": sn_pulses(t), "isp": sp_pulses(t)}
    data.update(hold_bits(t, 20))
    whole = tmp_path / "whole.dat"
    write(whole, data)
    assert rx.main(["rxmeas.py", "stress", str(whole)]) == 0
    cut = {k: v[t < 0.56e-6] for k, v in data.items()}        # a solver stop at 0.555 us
    stopped = tmp_path / "stopped.dat"
    write(stopped, cut)
    assert rx.main(["rxmeas.py", "stress", str(stopped)]) == 1
    with pytest.raises(rx.MeasureError):
        rx.check_run_end("recovery", cut["time"])
    rx.check_run_end("recovery", t)
    with pytest.raises(rx.MeasureError):
        rx.check_run_end("xreg", t)                           # 6.6 us of a 12.52 us deck


def test_run_ends_match_the_decks_tran_lines():
    root = os.path.join(os.path.dirname(__file__), "..", "bench")
    decks = {b: f"{b}.spice" for b in rx.RUN_END}
    for b in ("function", "pce", "rails"):
        decks[b] = "rx_run.inc"
    scale = {"u": 1e-6, "n": 1e-9}
    for bench, deck in decks.items():
        text = open(os.path.join(root, deck)).read().splitlines()
        tran = [ln.split() for ln in text if ln.startswith("tran ")]
        assert len(tran) == 1, deck
        stop = tran[0][2]
        if stop == "$stopat":
            sets = [ln.split() for ln in text if ln.startswith("set stopat")]
            assert len(sets) == 1, deck
            value = float(sets[0][3])
        else:
            value = float(stop[:-1]) * scale[stop[-1]]
        assert rx.RUN_END[bench] == pytest.approx(value, rel=2e-3), bench
