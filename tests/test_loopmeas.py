"""Known-answer tests of the loop margins (bench/loopmeas.py).

The loops are written as the deck writes them, from rational functions whose
crossing and margin can be worked out by hand; the tolerances catch a factor
of 2 in frequency, a wrong sign or a phase that is not followed through -180.
"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loopmeas as lm  # noqa: E402

F = np.logspace(0, 10, 201)          # the deck's sweep: 1 Hz to 10 GHz, 20 a decade


def poles(a0, *p):
    """T = a0 / prod(1 + jf/p)."""
    t = np.full(F.shape, a0, dtype=complex)
    for pk in p:
        t = t / (1 + 1j * F / pk)
    return t


def two_pole_answer(a0, p1, p2):
    """Crossing and margin of a0 / ((1 + jf/p1)(1 + jf/p2)), by hand."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


CLAMP_OP = {"vdc1_v": "3.0", "rload_ohm": "480", "iset_a": "1e-3", "vdc2_v": "1.277", "iclamp_a": "1.0e-3"}
REF_OP = {"vdc1_v": "3.0", "ac_v": "0", "drop_v": "0.42"}
BIAS_OP = {"vdc1_v": "3.0", "ib_a": "4.9e-6"}


def write_set(folder, cases, declared=None):
    """cases: list of (loop, T array, operating point dict); writes loops.txt
    and one file per case, and returns the path of loops.txt."""
    counts = {}
    for loop, _, _ in cases:
        counts[loop] = counts.get(loop, 0) + 1
    if declared is None:
        declared = counts
    lines = ["cases " + " ".join(f"{k} {v}" for k, v in declared.items())]
    for k, (loop, t, op) in enumerate(cases, start=1):
        name = f"loop_{k}.dat"
        with open(os.path.join(folder, name), "w") as fh:
            fh.write(" frequency       t_re            t_im           \n")
            for f, v in zip(F, t):
                fh.write(f" {f:.8e} {v.real:.8e} {v.imag:.8e} \n")
        lines.append(f"loop {loop} case {k} file {name} " + " ".join(f"{a} {b}" for a, b in op.items()))
    path = os.path.join(folder, "loops.txt")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def full_set(clamp, ref=None, bias=None):
    """A case list with every loop: clamp is a list of (T, op)."""
    cases = [("vdc2_clamp", t, op) for t, op in clamp]
    cases.append(("acmp_p_ref", ref if ref is not None else poles(60, 1e6, 1e12), REF_OP))
    cases.append(("bias_core", bias if bias is not None else poles(-0.5, 1e7), BIAS_OP))
    return cases


def figures(path):
    fig, _ = lm.measure(path)
    return dict(fig)


# ---------------------------------------------------------------- known answers
def test_two_pole_margin_and_crossing(tmp_path):
    fc, pm = two_pole_answer(1000, 1e3, 1e6)
    assert 500e3 < fc < 900e3 and 45 < pm < 60          # the answer itself is a real test case
    got = figures(write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)])))
    assert got["vdc2_clamp_pm_deg"] == pytest.approx(pm, abs=0.3)
    assert got["vdc2_clamp_fc_mhz"] == pytest.approx(fc / 1e6, rel=0.01)


def test_three_poles_run_past_minus_180(tmp_path):
    # 100 / (1 + jf/100k)^3 crosses at 100k sqrt(100^(2/3) - 1), phase -3 atan(that)
    x = math.sqrt(100 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(x))
    assert pm < -45
    got = figures(write_set(tmp_path, full_set([(poles(100, 1e5, 1e5, 1e5), CLAMP_OP)])))
    assert got["vdc2_clamp_pm_deg"] == pytest.approx(pm, abs=0.5)
    assert got["vdc2_clamp_fc_mhz"] == pytest.approx(1e5 * x / 1e6, rel=0.01)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_single_pole_is_90(tmp_path):
    got = figures(write_set(tmp_path, full_set([(poles(1000, 1e3), CLAMP_OP)])))
    assert got["vdc2_clamp_pm_deg"] == pytest.approx(90.06, abs=0.2)
    assert got["vdc2_clamp_fc_mhz"] == pytest.approx(1.0, rel=0.01)


def test_bias_gain_below_unity(tmp_path):
    got = figures(write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)],
                                               bias=poles(-0.5, 1e7))))
    assert got["bias_core_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert "bias_core_pm_deg" not in got


# ---------------------------------------------------------------- the worst, both orders
@pytest.mark.parametrize("order", [0, 1])
def test_worst_clamp_case_either_order(tmp_path, order):
    good = (poles(1000, 1e3, 1e7), dict(CLAMP_OP, iset_a="4e-3", iclamp_a="4.0e-3"))
    bad = (poles(1000, 1e3, 1e6), dict(CLAMP_OP, iset_a="1e-5", iclamp_a="1.0e-5"))
    clamp = [good, bad] if order == 0 else [bad, good]
    got = figures(write_set(tmp_path, full_set(clamp)))
    _, pm_bad = two_pole_answer(1000, 1e3, 1e6)
    assert got["vdc2_clamp_pm_deg"] == pytest.approx(pm_bad, abs=0.3)
    assert got["vdc2_clamp_worst_iclamp_ma"] == pytest.approx(0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_bias_gain_either_order(tmp_path, order):
    low = ("bias_core", poles(-0.5, 1e7), dict(BIAS_OP, vdc1_v="3.3"))
    high = ("bias_core", poles(-0.7, 1e7), dict(BIAS_OP, vdc1_v="1.8"))
    cases = full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)])[:-1]
    cases += [low, high] if order == 0 else [high, low]
    got = figures(write_set(tmp_path, cases))
    assert got["bias_core_gain_db"] == pytest.approx(20 * math.log10(0.7), abs=0.01)
    assert got["bias_core_worst_vdc1_v"] == 1.8


@pytest.mark.parametrize("order", [0, 1])
def test_worst_loop_either_order(tmp_path, order):
    clamp_t, ref_t = poles(1000, 1e3, 1e6), poles(100, 1e5, 1e5, 1e5)
    if order:
        clamp_t, ref_t = ref_t, clamp_t
    got = figures(write_set(tmp_path, full_set([(clamp_t, CLAMP_OP)], ref=ref_t)))
    assert got["pm_deg"] == pytest.approx(min(got["vdc2_clamp_pm_deg"], got["acmp_p_ref_pm_deg"]))
    assert got["pm_deg"] < -45


def test_worst_of_several_crossings(tmp_path):
    # a resonance at 100 MHz lifts the gain through unity twice more, the
    # last time with the phase near -180
    band = (1j * F / 5e8) / (1 - (F / 1e8) ** 2 + 1j * F / 5e8)
    t = poles(1000, 1e3) * (1 + 300 * band)
    found = lm.crossings(F, t)
    assert len(found) == 3
    margins = [lm.margin_deg(p) for _, p in found]
    assert margins[0] > 90 and margins[-1] < 45
    got = figures(write_set(tmp_path, full_set([(t, CLAMP_OP)])))
    assert got["vdc2_clamp_pm_deg"] == pytest.approx(margins[-1])
    assert got["vdc2_clamp_fc_mhz"] == pytest.approx(found[-1][0] / 1e6)


# ---------------------------------------------------------------- must fail
def test_no_crossing_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(0.5, 1e3, 1e6), CLAMP_OP)]))
    with pytest.raises(lm.MeasureError, match="no unity-gain crossing"):
        lm.measure(path)


def test_sweep_ending_above_unity_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1e9, 1e3), CLAMP_OP)]))
    with pytest.raises(lm.MeasureError, match="unity gain"):
        lm.measure(path)


def test_wrong_sign_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(-1000, 1e3, 1e6), CLAMP_OP)]))
    with pytest.raises(lm.MeasureError, match="not negative feedback"):
        lm.measure(path)


def test_bias_reaching_unity_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)], bias=poles(-2, 1e7)))
    with pytest.raises(lm.MeasureError, match="reaches unity"):
        lm.measure(path)


def test_bias_with_negative_feedback_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)], bias=poles(0.5, 1e7)))
    with pytest.raises(lm.MeasureError, match="not positive feedback"):
        lm.measure(path)


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(lm.MeasureError, match="no case list"):
        lm.measure(os.path.join(tmp_path, "loops.txt"))


def test_missing_loop_file_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    os.remove(os.path.join(tmp_path, "loop_1.dat"))
    with pytest.raises(lm.MeasureError, match="no loop file"):
        lm.measure(path)


def test_fewer_cases_than_declared_fails(tmp_path):
    cases = full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)])
    path = write_set(tmp_path, cases, declared={"vdc2_clamp": 36, "acmp_p_ref": 1, "bias_core": 1})
    with pytest.raises(lm.MeasureError, match="1 cases of vdc2_clamp, 36 declared"):
        lm.measure(path)


def test_missing_loop_fails(tmp_path):
    cases = full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)])[:-1]
    path = write_set(tmp_path, cases)
    with pytest.raises(lm.MeasureError, match="are not"):
        lm.measure(path)


def test_garbled_value_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    name = os.path.join(tmp_path, "loop_1.dat")
    lines = open(name).read().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    open(name, "w").write("\n".join(lines) + "\n")
    with pytest.raises(lm.MeasureError, match="unparsed"):
        lm.measure(path)


def test_short_file_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    name = os.path.join(tmp_path, "loop_1.dat")
    lines = open(name).read().splitlines()
    open(name, "w").write("\n".join(lines[:20]) + "\n")
    with pytest.raises(lm.MeasureError, match="only 19 rows"):
        lm.measure(path)


def test_narrow_sweep_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    name = os.path.join(tmp_path, "loop_1.dat")
    lines = open(name).read().splitlines()
    open(name, "w").write("\n".join(lines[:181]) + "\n")        # ends at 1 GHz / 10
    with pytest.raises(lm.MeasureError, match="does not cover"):
        lm.measure(path)


def test_unparsed_case_line_fails(tmp_path):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    with open(path, "a") as fh:
        fh.write("loop vdc2_clamp 9\n")
    with pytest.raises(lm.MeasureError, match="unparsed line"):
        lm.measure(path)


def test_clamp_off_its_level_fails(tmp_path):
    op = dict(CLAMP_OP, iclamp_a="1.0e-7")
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), op)]))
    with pytest.raises(lm.MeasureError, match="clamp carries"):
        lm.measure(path)


def test_dead_bias_fails(tmp_path):
    cases = full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)])
    cases[-1] = ("bias_core", cases[-1][1], dict(BIAS_OP, ib_a="1e-9"))
    path = write_set(tmp_path, cases)
    with pytest.raises(lm.MeasureError, match="not started"):
        lm.measure(path)


# ---------------------------------------------------------------- the script
def test_main_prints_figures_and_exit_codes(tmp_path, capsys):
    path = write_set(tmp_path, full_set([(poles(1000, 1e3, 1e6), CLAMP_OP)]))
    assert lm.main(["loopmeas.py", path]) == 0
    out = capsys.readouterr().out.splitlines()
    named = [ln for ln in out if "=" in ln]
    assert all(len(ln.split(" = ")) == 2 for ln in named)
    assert any(ln.startswith("pm_deg = ") for ln in named)
    assert len(named) == len(lm.measure(path)[0])
    os.remove(os.path.join(tmp_path, "loop_2.dat"))
    assert lm.main(["loopmeas.py", path]) == 1
    assert not any("=" in ln for ln in capsys.readouterr().out.splitlines())
