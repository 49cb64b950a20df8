"""Known-answer tests of the CI time table's stop-time reading (tools/ci_times.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ci_times  # noqa: E402


def deck(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return str(path)


def test_stop_time_as_a_number_and_as_stopat(tmp_path):
    assert ci_times.simulated_us(deck(tmp_path, "* t\n.control\ntran 0.1n 6.6u 0 0.5n\n.endc\n")) == \
        pytest.approx(6.6)
    assert ci_times.simulated_us(deck(tmp_path, "* t\ntran 20n 80u\n")) == pytest.approx(80.0)
    text = "* t\n.control\nset stopat = 1.252e-05\ntran 0.1n $stopat 0 0.5n\n.endc\n"
    assert ci_times.simulated_us(deck(tmp_path, text)) == pytest.approx(12.52)


def test_no_transient_or_an_unset_stopat_is_zero(tmp_path):
    assert ci_times.simulated_us(deck(tmp_path, "* t\n.op\n")) == 0.0
    assert ci_times.simulated_us(deck(tmp_path, "* t\ntran 0.1n $stopat 0 0.5n\n")) == 0.0


def test_a_stop_is_told_from_a_finished_run():
    assert ci_times.stopped("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 5e-21: cause unrecorded.")
    assert ci_times.stopped("Error: timestep too small")
    assert not ci_times.stopped("No. of Data Rows : 3562\nNote: Simulation executed from .control section")
    assert not ci_times.stopped("")


def test_the_table_counts_stopped_runs(tmp_path, capsys):
    for name, log in (("a", "timestep too small\n"), ("b", "Simulation executed\n"), ("c", "Simulation executed\n")):
        run = tmp_path / "spec" / "rails" / name
        run.mkdir(parents=True)
        (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (run / "run.log").write_text(log)
        (run / "post.log").write_text("rails: ok\n")
        (run / "run.sp").write_text("* t\ntran 0.1n 1.2u 0 0.5n\n")
    assert ci_times.main(["ci_times", str(tmp_path)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| rails")][0]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1:4] == ["3", "1", "3.6"]


def test_no_run_folders_fails(tmp_path):
    assert ci_times.main(["ci_times", str(tmp_path)]) == 1
