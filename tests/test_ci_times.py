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
