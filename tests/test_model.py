"""Known-answer tests of the model bench's measurements (model/modelmeas.py)."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import modelmeas as mm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CHAR = os.path.join(CASES, "model_char_tt")
LINK = os.path.join(ROOT, "bench", "link.spice")
T0 = mm.T0
COLUMNS = "time vdc1 vdc2 ac icoil isn isp e_in e_out code sn sp rstn fpn".split()


def write_run(path, t, **vectors):
    """A waveform in model/model_tb.sv's format; absent vectors are zero."""
    cols = [t] + [np.asarray(vectors.get(name, np.zeros_like(t)), dtype=float) for name in COLUMNS[1:]]
    with open(path, "w") as fh:
        fh.write(" ".join(COLUMNS) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return str(path)


def steps(t, t1, t2):
    """VDC1 and VDC2 at zero until t1 and t2, then at their targets."""
    return np.where(t >= t1, mm.VDC1_T, 0.0), np.where(t >= t2, mm.VDC2_T, 0.0)


def period_end(t):
    """The end of the carrier period that holds t (counted from 0)."""
    return (math.floor(t / T0) + 1) * T0


# ---------------------------------------------------------------- start-up
def test_startup_known_answer(tmp_path):
    t = np.arange(0, 12e-6, 1e-9)
    v1, v2 = steps(t, 4.0e-6, 2.0e-6)
    figs = mm.startup_us(mm.load(write_run(tmp_path / "s.dat", t, vdc1=v1, vdc2=v2)))
    assert figs["t1_us"] == pytest.approx(1e6 * period_end(4.0e-6), abs=1e-3)
    assert figs["t2_us"] == pytest.approx(1e6 * period_end(2.0e-6), abs=1e-3)
    assert figs["t_start_us"] == pytest.approx(1e6 * period_end(4.0e-6), abs=1e-3)


def test_startup_takes_the_later_rail_in_both_orders(tmp_path):
    t = np.arange(0, 12e-6, 1e-9)
    v1, v2 = steps(t, 2.0e-6, 8.0e-6)
    late2 = mm.startup_us(mm.load(write_run(tmp_path / "a.dat", t, vdc1=v1, vdc2=v2)))
    v1, v2 = steps(t, 8.0e-6, 2.0e-6)
    late1 = mm.startup_us(mm.load(write_run(tmp_path / "b.dat", t, vdc1=v1, vdc2=v2)))
    expected = 1e6 * period_end(8.0e-6)
    assert late2["t_start_us"] == pytest.approx(expected, abs=1e-3)
    assert late1["t_start_us"] == pytest.approx(expected, abs=1e-3)


def test_startup_band_is_five_percent(tmp_path):
    t = np.arange(0, 6e-6, 1e-9)
    inside = np.where(t >= 1e-6, 0.96 * mm.VDC1_T, 0.0)
    outside = np.where(t >= 1e-6, 0.94 * mm.VDC1_T, 0.0)
    v2 = np.full_like(t, mm.VDC2_T)
    ok = mm.startup_us(mm.load(write_run(tmp_path / "in.dat", t, vdc1=inside, vdc2=v2)))
    assert ok["t1_us"] == pytest.approx(1e6 * period_end(1e-6), abs=1e-3)
    with pytest.raises(mm.ModelError):
        mm.startup_us(mm.load(write_run(tmp_path / "out.dat", t, vdc1=outside, vdc2=v2)))


def test_startup_that_never_settles_fails(tmp_path):
    t = np.arange(0, 6e-6, 1e-9)
    v1 = 2.5 * (1 - np.exp(-t / 1e-6))
    with pytest.raises(mm.NotSettled):
        mm.startup_us(mm.load(write_run(tmp_path / "s.dat", t, vdc1=v1, vdc2=np.full_like(t, 1.2))))


def test_startup_that_leaves_the_band_again_fails(tmp_path):
    t = np.arange(0, 6e-6, 1e-9)
    v1, v2 = steps(t, 1e-6, 1e-6)
    v1 = np.where(t > 5.5e-6, 2.0, v1)
    with pytest.raises(mm.NotSettled):
        mm.startup_us(mm.load(write_run(tmp_path / "s.dat", t, vdc1=v1, vdc2=v2)))


def test_startup_needs_both_rails_and_the_start(tmp_path):
    t = np.arange(0, 6e-6, 1e-9)
    v1, v2 = steps(t, 1e-6, 1e-6)
    data = mm.load(write_run(tmp_path / "s.dat", t, vdc1=v1, vdc2=v2))
    del data["vdc2"]
    with pytest.raises(mm.ModelError) as err:
        mm.startup_us(data)
    assert not isinstance(err.value, mm.NotSettled)
    late = mm.load(write_run(tmp_path / "late.dat", t + 1e-6, vdc1=v1, vdc2=v2))
    with pytest.raises(mm.ModelError):
        mm.startup_us(late)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(mm.ModelError):
        mm.load(str(tmp_path / "absent.dat"))
    t = np.arange(0, 1e-6, 1e-9)
    path = write_run(tmp_path / "g.dat", t)
    with open(path) as fh:
        lines = fh.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(path, "w") as fh:
        fh.writelines(lines)
    with pytest.raises(mm.ModelError):
        mm.load(path)
    with open(path, "w") as fh:
        fh.writelines(lines[:1] + [lines[2][: len(lines[2]) // 2] + "\n"] + lines[3:])
    with pytest.raises(mm.ModelError):
        mm.load(path)


# ---------------------------------------------------------------- PCE
def steady_run(tmp_path, p_in, p_out, name="p.dat", t_end=4e-6, before=None, v1=None):
    """Rails at their targets; the energies grow at p_in and p_out (W), and at
    before = (p_in, p_out) until the last 27 periods when given."""
    t = np.append(np.arange(0, t_end, 1e-9), t_end)
    a = t_end - 27 * T0
    if before is None:
        e_in, e_out = p_in * t, p_out * t
    else:
        e_in = np.where(t < a, before[0] * t, before[0] * a + p_in * (t - a))
        e_out = np.where(t < a, before[1] * t, before[1] * a + p_out * (t - a))
    if v1 is None:
        v1 = np.full_like(t, mm.VDC1_T)
    return mm.load(write_run(tmp_path / name, t, vdc1=v1, vdc2=np.full_like(t, mm.VDC2_T),
                             e_in=e_in, e_out=e_out))


def test_pce_known_answer(tmp_path):
    figs = mm.steady_pce(steady_run(tmp_path, 12e-3, 9e-3), 27)
    assert figs["pce_pct"] == pytest.approx(75.0, abs=1e-3)
    assert figs["pin_mw"] == pytest.approx(12.0, rel=1e-4)
    assert figs["pout_mw"] == pytest.approx(9.0, rel=1e-4)
    assert figs["vdc1_mean_v"] == pytest.approx(mm.VDC1_T)


def test_pce_reads_only_the_window(tmp_path):
    figs = mm.steady_pce(steady_run(tmp_path, 12e-3, 9e-3, before=(24e-3, 6e-3)), 27)
    assert figs["pce_pct"] == pytest.approx(75.0, abs=1e-2)


def test_pce_refuses_drifting_rails_and_no_input(tmp_path):
    t_end = 4e-6
    t = np.append(np.arange(0, t_end, 1e-9), t_end)
    drifting = mm.VDC1_T * (1 + 0.08 * (t / t_end))
    with pytest.raises(mm.ModelError):
        mm.steady_pce(steady_run(tmp_path, 12e-3, 9e-3, name="d.dat", v1=drifting), 27)
    with pytest.raises(mm.ModelError):
        mm.steady_pce(steady_run(tmp_path, -1e-3, 9e-3, name="n.dat"), 27)
    with pytest.raises(mm.ModelError):
        mm.steady_pce(steady_run(tmp_path, 12e-3, 9e-3, name="s.dat", t_end=1e-6), 27)


def test_pce_error_in_both_orders():
    assert mm.pce_error_pts(72.9, 73.5) == pytest.approx(0.6)
    assert mm.pce_error_pts(73.5, 72.9) == pytest.approx(0.6)
    assert mm.pce_error_pts(52.3, 57.1) == pytest.approx(4.8)
    for bad in ((0.0, 70.0), (70.0, 120.0), (-5.0, 70.0)):
        with pytest.raises(mm.ModelError):
            mm.pce_error_pts(*bad)


# ---------------------------------------------------------------- characterisation
def test_echo_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "sn_on_v = 0.193",
        "t_on1               =  1.609171e-06",
        "cl2_f = 0.2 4.4e-09",
        "cl2_f = 0.0 4.6e-09",
        "emf_v = 0.435012",
    ])
    values = mm.read_echo(text)
    assert values["sn_on_v"] == pytest.approx(0.193)
    assert values["emf_v"] == pytest.approx(0.435012)
    assert values["cl2_f"] == [(0.2, 4.4e-9), (0.0, 4.6e-9)]
    assert "t_on1" not in values
    with pytest.raises(mm.ModelError):
        mm.read_echo("sn_on_v = 0.19\nsn_on_v = 0.2")
    with pytest.raises(mm.ModelError):
        mm.read_echo("sn_on_v = nan")
    with pytest.raises(mm.ModelError):
        mm.read_echo("sn_on_v = 0.1.9")


def test_conductance_fit():
    v = np.linspace(-0.1, 0.1, 11)
    assert mm.fit_conductance(v, v / 2.5) == pytest.approx(0.4)
    with pytest.raises(mm.ModelError):
        mm.fit_conductance(v, -v / 2.5)


def test_square_law_fit():
    v = np.linspace(0, 1.4, 29)
    i = np.where(v > 0.4, 0.08 * (v - 0.4) ** 2, 0.0)
    k, vt = mm.fit_square_law(v, i)
    assert k == pytest.approx(0.08, rel=1e-6)
    assert vt == pytest.approx(0.4, abs=1e-6)
    k, vt = mm.fit_square_law(-v, -i)
    assert (k, vt) == pytest.approx((0.08, 0.4), rel=1e-6)
    with pytest.raises(mm.ModelError):
        mm.fit_square_law(v, np.full_like(v, 1e-6))


def test_saturating_fit():
    v = np.linspace(0, 2.8, 57)
    i = 0.045 * np.tanh(v / 0.35) + 0.003 * v
    isat, vk, gout = mm.fit_saturating(v, i)
    assert isat == pytest.approx(0.045, rel=0.01)
    assert gout == pytest.approx(0.003, rel=0.05)
    assert vk == pytest.approx(0.35, rel=0.1)
    with pytest.raises(mm.ModelError):
        mm.fit_saturating(v, 0.05 * v)


def test_saturating_fit_rejects_lines():
    # rounding leaves ISAT near +-1e-17 A, with a sign that varies by slope
    v = np.linspace(0, 2.8, 57)
    for slope in (0.003, 0.01, 0.05, 0.07, 0.2):
        with pytest.raises(mm.ModelError):
            mm.fit_saturating(v, slope * v)
        with pytest.raises(mm.ModelError):
            mm.fit_saturating(v, slope * v + 1e-4 * slope)
    isat, vk, gout = mm.fit_saturating(v, 0.022 * np.tanh(v / 0.2))
    assert isat == pytest.approx(0.022, rel=1e-3)
    assert gout == pytest.approx(0.0, abs=1e-5)
    assert vk == pytest.approx(0.2, rel=0.1)


def test_clamp_fit():
    v = np.arange(1.25, 1.33, 0.0025)
    i = np.clip(15.0 * (v - 1.28), 0, 0.095)
    v0, g, imax = mm.fit_clamp(v, i)
    assert (v0, g, imax) == pytest.approx((1.28, 15.0, 0.095), rel=1e-3)


def test_sweep_files_are_checked(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("v-sweep cur\n" + "".join(f"{x} {2 * x}\n" for x in range(6)))
    v, i = mm.read_sweep(str(good))
    assert list(i) == [2.0 * x for x in range(6)]
    for name, text in (("short.dat", "v-sweep cur\n0 0\n1 1\n"),
                       ("order.dat", "v-sweep cur\n" + "".join(f"{5 - x} {x}\n" for x in range(6))),
                       ("garbled.dat", "v-sweep cur\n" + "".join(f"{x} 1e-3q\n" for x in range(6))),
                       ("cols.dat", "v-sweep cur\n" + "".join(f"{x} {x} {x}\n" for x in range(6)))):
        (tmp_path / name).write_text(text)
        with pytest.raises(mm.ModelError):
            mm.read_sweep(str(tmp_path / name))
    with pytest.raises(mm.ModelError):
        mm.read_sweep(str(tmp_path / "absent.dat"))


def test_extract_from_a_characterisation_run(tmp_path):
    p = mm.extract(CHAR, LINK)
    assert p["L_COIL"] == pytest.approx(270e-9)
    assert p["R_COIL"] == pytest.approx(0.767)
    assert p["EMF_PEAK"] == pytest.approx(0.435, abs=0.002)
    assert 1 / p["G_SN"] == pytest.approx(2.47, abs=0.05)
    assert 1 / p["G_SP"] == pytest.approx(3.58, abs=0.05)
    assert p["C_RX"] == pytest.approx(450e-12, rel=0.01)
    assert p["CL2_TABLE"][6] == pytest.approx(9.94e-9, rel=0.01)
    assert 0 < p["SN_ON_V"] < 0.3 and -0.15 < p["SN_REV_V"] < 0
    assert p["RELEASE_VDC1_V"] == pytest.approx(2.0, abs=0.05)
    assert p["RESET_VDC1_V"] == pytest.approx(1.7, abs=0.05)
    assert 0.4 < p["SN_STEP_NS"] < 0.6
    assert p["E_SP"] > p["E_SN"] > 0
    out = tmp_path / "model_params.svh"
    mm.write_svh(p, str(out), "tt")
    text = out.read_text()
    for key in p:
        if key != "CL2_TABLE":
            assert f"localparam real {key} = " in text
    assert "`define CL2_TABLE '{" in text


def test_extract_refuses_missing_output(tmp_path):
    broken = tmp_path / "char"
    shutil.copytree(CHAR, broken)
    log = broken / "char_core.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith("sn_step_s")))
    with pytest.raises(mm.ModelError):
        mm.extract(str(broken), LINK)
    shutil.rmtree(broken)
    shutil.copytree(CHAR, broken)
    os.remove(broken / "tank_clamp.txt")
    with pytest.raises(mm.ModelError):
        mm.extract(str(broken), LINK)
