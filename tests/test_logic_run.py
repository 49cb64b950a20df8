"""Tests of rtl/tb/run.sh's reading of the controller benches' logs"""
import os
import subprocess

RUN = os.path.join(os.path.dirname(__file__), "..", "rtl", "tb", "run.sh")


def logs(tmp_path, rtl="0", gl="0", unk="0", preset="0", drop=None):
    texts = {
        "ctrl_tb_rtl.log": f"checks done\nlogic.failures = {rtl}\n",
        "ctrl_tb_gl.log": f"logic.failures = {gl}\n",
        "reset_tb.log": f"logic.unknown_outputs = {unk}\n",
        "preset_tb.log": f"case +hold=5: failures 0\nlogic.failures = {preset}\n",
    }
    for name, text in texts.items():
        if name != drop:
            (tmp_path / name).write_text(text)
    return tmp_path


def run(path, *args):
    env = dict(os.environ, CTRL_LOGS=str(path))
    return subprocess.run(["sh", RUN, *args], env=env, capture_output=True, text=True)


def test_sums_rtl_and_gate_failures(tmp_path):
    r = run(logs(tmp_path, rtl="2", gl="3", unk="1", preset="4"))
    assert r.returncode == 0
    assert "failures = 9" in r.stdout.splitlines()
    assert "unknown_outputs = 1" in r.stdout.splitlines()


def test_strict_fails_on_a_fault_and_passes_clean(tmp_path):
    assert run(logs(tmp_path, gl="1"), "--strict").returncode == 1
    assert run(logs(tmp_path, preset="1"), "--strict").returncode == 1
    assert run(logs(tmp_path), "--strict").returncode == 0


def test_missing_or_garbled_log_fails(tmp_path):
    assert run(logs(tmp_path, drop="reset_tb.log")).returncode == 1
    fresh = tmp_path / "no_preset_log"
    fresh.mkdir()
    assert run(logs(fresh, drop="preset_tb.log")).returncode == 1
    assert run(logs(tmp_path, preset="x")).returncode == 1
    assert run(logs(tmp_path, rtl="x")).returncode == 1
    assert run(logs(tmp_path, unk="")).returncode == 1
