"""Known-answer tests of the operating-point table (tools/preset_cal.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import preset_cal as pc  # noqa: E402


def run_folder(top, bench, name, vdd, il1, il2, vdc1, code, t_end=1.24e-6, running=True):
    folder = os.path.join(top, "spec", bench, name)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(f"* run\n.param vdd={vdd}\n.param il1={il1} il2={il2}\n")
    t = np.linspace(0.0, t_end, 4000)
    cols = {"time": t, "vdc1": np.full_like(t, vdc1), "vdc2": np.full_like(t, 1.2),
            "fpn": np.full_like(t, vdc1 if running else 0.0), "rstn": np.full_like(t, 1.2)}
    for k in range(5):
        cols[f"hold{k}"] = np.full_like(t, 1.2 if (code >> k) & 1 else 0.0)
    with open(os.path.join(folder, "rx.dat"), "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def all_cases(top, skip=()):
    for corner in ("tt", "slow_cold", "fast_hot"):
        for vdd in (2.0, 2.4):
            for il1 in (0.5e-3, 2e-3):
                for il2 in (0.5e-3, 2.5e-3):
                    if (corner, vdd, il1, il2) in skip:
                        continue
                    name = f"{corner}_il1_{il1}_il2_{il2}_vdd_{vdd}_sample_1"
                    code = 10 if vdd < 2.1 else 20
                    vdc1 = 2.9 if il1 > 1e-3 else 3.1
                    run_folder(top, "rails", name, vdd, il1, il2, vdc1, code)


def test_table_takes_each_case_and_fills_vin_2v2(tmp_path, capsys):
    all_cases(str(tmp_path))
    assert pc.main(["preset_cal.py", str(tmp_path)]) == 0
    text = capsys.readouterr().out.splitlines()
    cond = [i for i, ln in enumerate(text)
            if ln.startswith(".") and "cap_carea < 1.4e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 > 1e-3" in ln]
    assert len(cond) == 1
    assert '"+hold=20"' in text[cond[0] + 1]
    assert text[cond[0] + 2] == ".ic v(vdc1)=3.10 v(vdc2)=1.21"
    mid = [i for i, ln in enumerate(text)
           if "cap_carea > 1.6e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3" in ln]
    assert '"+hold=15"' in text[mid[0] + 1]                   # mean of 10 and 20
    assert text[mid[0] + 2] == ".ic v(vdc1)=2.90 v(vdc2)=1.21"
    assert text[-1] == ".endif"


def test_a_missing_case_fails(tmp_path):
    all_cases(str(tmp_path), skip={("fast_hot", 2.4, 2e-3, 0.5e-3)})
    assert pc.main(["preset_cal.py", str(tmp_path)]) == 1


def test_a_run_shorter_than_1us_is_not_used(tmp_path):
    run_folder(str(tmp_path), "rails", "tt_x", 2.0, 2e-3, 2.5e-3, 2.9, 12, t_end=0.6e-6)
    assert pc.end_state(os.path.join(str(tmp_path), "spec", "rails", "tt_x")) is None


def test_a_run_in_passive_doubling_is_not_used(tmp_path):
    run_folder(str(tmp_path), "rails", "tt_p", 2.0, 2e-3, 2.5e-3, 1.6, 0, running=False)
    run_folder(str(tmp_path), "rails", "tt_q", 2.0, 2e-3, 2.5e-3, 2.9, 12)
    assert pc.end_state(os.path.join(str(tmp_path), "spec", "rails", "tt_p")) is None
    assert pc.end_state(os.path.join(str(tmp_path), "spec", "rails", "tt_q"))[1] == 12


def test_the_first_folder_that_has_a_case_wins(tmp_path, capsys):
    first, second = str(tmp_path / "a"), str(tmp_path / "b")
    all_cases(second)
    run_folder(first, "rails", "fast_hot_il1_0.002_il2_0.0005_vdd_2.4_sample_1",
               2.4, 2e-3, 0.5e-3, 2.95, 27)
    assert pc.main(["preset_cal.py", first, second]) == 0
    text = capsys.readouterr().out.splitlines()
    k = [i for i, ln in enumerate(text)
         if "cap_carea < 1.4e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 < 1e-3" in ln][0]
    assert '"+hold=27"' in text[k + 1] and text[k + 2] == ".ic v(vdc1)=2.95 v(vdc2)=1.21"
    j = [i for i, ln in enumerate(text)
         if "cap_carea < 1.4e-15 && vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3" in ln][0]
    assert '"+hold=10"' in text[j + 1]                        # from the second folder


WRNODEV = """\
* Intermediate Transient Solution
* Circuit: * run at tt, 2.2 v, 27 c
* Recorded at simulation time: 2e-11
.ic v(ac) = 1.49447
.ic v(vdc2) = 1.21
.ic v(vdc1) = 3
.ic v(xdut.xsu.low1) = 2.1e-05
.ic v(xdut.xcore.xan.an) = -0.0125
"""


def test_wrnodev_lines_become_guesses_on_the_receivers_nodes_only():
    nodes = pc.ic_to_nodeset(WRNODEV.splitlines())
    assert nodes == [("xdut.xcore.xan.an", -0.0125)]


def test_a_garbled_wrnodev_line_fails():
    with pytest.raises(ValueError):
        pc.ic_to_nodeset(WRNODEV.replace(".ic v(ac) = 1.49447", ".ic v(ac) 1.49447").splitlines())
    with pytest.raises(ValueError):
        pc.ic_to_nodeset(WRNODEV.replace("= -0.0125", "= -0.0125x").splitlines())


def test_a_wrnodev_file_without_nodes_fails():
    with pytest.raises(ValueError):
        pc.ic_to_nodeset(["* Intermediate Transient Solution", ".ic v(vdc1) = 3"])


def test_nodesets_go_under_each_corners_condition():
    nodes = {"slow_cold": [("a", 1.0)], "fast_hot": [("a", 2.0)],
             "tt": [(f"n{k}", 0.5 * k) for k in range(6)]}
    text = pc.nodeset_lines(nodes)
    i = text.index(".if (cap_carea > 1.6e-15)")
    assert text[i + 1] == ".nodeset v(a)=1"
    j = text.index(".elseif (cap_carea < 1.4e-15)")
    assert text[j + 1] == ".nodeset v(a)=2"
    k = text.index(".elseif (cap_carea >= 1.4e-15)")
    assert text[k + 1] == ".nodeset v(n0)=0 v(n1)=0.5 v(n2)=1 v(n3)=1.5"
    assert text[k + 2] == "+ v(n4)=2 v(n5)=2.5"
    assert text[-1] == ".endif"
