"""Tests of flow/flow.tcl's reading of the ORFS reports

tests/cases/flow/routed holds 6_finish.rpt, 5_route_drc.rpt (empty: no
violation) and 5_2_route.log as `make flow` left them; tests/cases/flow/unfinished
holds the detailed router's report and log for the same global route stopped
after its second iteration (detailed_route -droute_end_iter 1), 22 violations.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

FLOW = Path(__file__).parent.parent / "flow" / "flow.tcl"
CASES = Path(__file__).parent / "cases" / "flow"
FILES = ("6_finish.rpt", "5_route_drc.rpt", "5_2_route.log")


def case(tmp_path, unfinished=False):
    for name in FILES:
        shutil.copy(CASES / "routed" / name, tmp_path / name)
    if unfinished:
        for name in FILES[1:]:
            shutil.copy(CASES / "unfinished" / name, tmp_path / name)
    return tmp_path


def run(folder):
    return subprocess.run(["tclsh", str(FLOW), "--read", str(folder), str(folder)],
                          capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def edit(path, change):
    path.write_text(change(path.read_text()))


def paths_in(title, paths):
    """Rewrite the corners and slacks of a report_checks section's paths, in order."""
    def change(text):
        head, _, rest = text.partition(f"\n{title}\n")
        body, rule, tail = rest.partition("\n" + "=" * 74 + "\n")
        corners = iter(corner for corner, _ in paths)
        slacks = iter(slack for _, slack in paths)
        body = re.sub(r"(?m)^Corner: \S+$", lambda _: f"Corner: {next(corners)}", body)

        def slack(_):
            value = next(slacks)
            return f"{value:>39}   slack ({'VIOLATED' if float(value) < 0 else 'MET'})"
        body, count = re.subn(r"(?m)^ *-?[0-9.]+ +slack \((MET|VIOLATED)\)$", slack, body)
        assert count == len(paths)
        return f"{head}\n{title}\n{body}{rule}{tail}"
    return change


SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"


def test_routed_run(tmp_path):
    result = run(case(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"setup_slack_ns": "3.79", "hold_slack_ns": "0.12",
                               "route_violations": "0"}


@pytest.mark.parametrize("paths", [
    [("slow", "-0.40"), ("fast", "-1.25")],
    [("fast", "-1.25"), ("slow", "-0.40")],
    [("fast", "-0.40"), ("slow", "-1.25")],
    [("slow", "-1.25"), ("fast", "-0.40")],
])
def test_worst_negative_slack_whichever_corner_or_order(tmp_path, paths):
    folder = case(tmp_path)
    edit(folder / "6_finish.rpt", paths_in(SETUP, paths))
    edit(folder / "6_finish.rpt", paths_in(HOLD, paths))
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["setup_slack_ns"] == "-1.25"
    assert figures(result)["hold_slack_ns"] == "-1.25"


@pytest.mark.parametrize("paths, worst", [
    ([("slow", "2.00"), ("fast", "0.50")], "0.50"),
    ([("fast", "0.50"), ("slow", "2.00")], "0.50"),
    ([("slow", "1.10"), ("fast", "-0.05")], "-0.05"),
    ([("fast", "-0.05"), ("slow", "1.10")], "-0.05"),
])
def test_positive_slack_keeps_its_sign(tmp_path, paths, worst):
    folder = case(tmp_path)
    edit(folder / "6_finish.rpt", paths_in(SETUP, paths))
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["setup_slack_ns"] == worst
    assert figures(result)["hold_slack_ns"] == "0.12"


def test_violations_counted(tmp_path):
    result = run(case(tmp_path, unfinished=True))
    assert result.returncode == 0, result.stderr
    assert figures(result)["route_violations"] == "22"

    entries = (tmp_path / "5_route_drc.rpt").read_text().split("violation type:")
    (tmp_path / "5_route_drc.rpt").write_text("violation type:".join(entries[:4]))
    edit(tmp_path / "5_2_route.log", lambda text: text.replace("violations = 22.", "violations = 3."))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["route_violations"] == "3"


@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode == 1
    assert result.stdout == ""


GARBLED = {
    "slack not a number": ("6_finish.rpt", lambda t: t.replace("3.79   slack (MET)", "3.7x   slack (MET)", 1)),
    "slack line cut": ("6_finish.rpt", lambda t: t.replace("0.12   slack (MET)", "0.12", 1)),
    "path without corner": ("6_finish.rpt", lambda t: t.replace("Corner: fast\n", "", 1)),
    "unknown corner": ("6_finish.rpt", lambda t: t.replace("Corner: slow\n", "Corner: typ\n", 1)),
    "no setup section": ("6_finish.rpt", lambda t: t.replace(SETUP + "\n", "finish report_checks\n")),
    "fast corner not timed": ("6_finish.rpt", lambda t: re.sub(r"(?m)^Corner: fast$", "Corner: slow", t)),
    "truncated": ("6_finish.rpt", lambda t: t[:t.index("3.79   slack (MET)")]),
    "violated below resolution": ("6_finish.rpt", lambda t: t.replace(
        "  0.12   slack (MET)", " -0.00   slack (VIOLATED)", 1)),
    "route log without count": ("5_2_route.log", lambda t: t.replace("Number of violations", "violations")),
    "route log disagrees": ("5_2_route.log", lambda t: t.replace("violations = 0.", "violations = 2.")),
    "drc report disagrees": ("5_route_drc.rpt", lambda t: "violation type: Short\n\tsrcs: net:a net:b\n"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_report_fails(tmp_path, name):
    file, change = GARBLED[name]
    folder = case(tmp_path)
    before = (folder / file).read_text()
    edit(folder / file, change)
    assert (folder / file).read_text() != before
    result = run(folder)
    assert result.returncode == 1
    assert result.stdout == ""
