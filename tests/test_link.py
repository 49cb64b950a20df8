"""Known-answer tests of the bench link (bench/link.spice) in ngspice."""
import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASE = os.path.join(ROOT, "tests", "cases", "link_ref.spice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
F0 = 13.56e6


def emf_by_hand(vin, cref):
    w = 2 * math.pi * F0
    z_s = 0.767 + 1j * w * 270e-9
    z_ref = 140 / (1 + 1j * w * 140 * cref)
    return vin * abs(z_s + z_ref) / abs(z_ref)


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"ngspice printed no single figure {name}")
    return float(found[0])


def run_case(tmp_path, cap_corner="cap_typ", cload=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = open(CASE).read()
    deck = deck.replace("$ROOT", ROOT).replace("$PDK_ROOT", PDK_ROOT)
    deck = deck.replace("$CAPCORNER", cap_corner)
    if cload is not None:
        deck, count = re.subn(r"cload=\{alnor_cref\}", f"cload={cload}", deck)
        assert count == 1
    path = tmp_path / "link_ref.cir"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    return figure(text, "ac_fund"), figure(text, "emf")


def test_coil_node_swings_vin_on_the_reference(tmp_path):
    ac_fund, emf = run_case(tmp_path)
    assert ac_fund == pytest.approx(2.2, rel=0.005)
    assert emf == pytest.approx(emf_by_hand(2.2, 510.2e-12), rel=0.002)
    assert emf == pytest.approx(0.435, rel=0.01)


def test_reference_follows_the_cmim_corner(tmp_path):
    ac_fund, emf = run_case(tmp_path, cap_corner="cap_wcs")
    assert ac_fund == pytest.approx(2.2, rel=0.005)
    assert emf == pytest.approx(emf_by_hand(2.2, 1.1 * 510.2e-12), rel=0.002)
    assert emf / 2.2 == pytest.approx(0.222, abs=0.002)


def test_emf_ignores_the_receiver_capacitance(tmp_path):
    ac_ref, emf_ref = run_case(tmp_path)
    ac_low, emf_low = run_case(tmp_path, cload="450p")
    assert emf_low == pytest.approx(emf_ref, rel=1e-4)
    assert abs(ac_low / ac_ref - 1) > 0.05


def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        figure("ac_fund = 2.2\n", "emf")
    with pytest.raises(AssertionError):
        figure("emf = 0.4\nemf = 0.5\n", "emf")
    with pytest.raises(ValueError):
        figure("emf = nan-ish\n", "emf")
