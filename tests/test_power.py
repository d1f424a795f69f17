import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power  # noqa: E402


class Finished:
    def __init__(self, returncode):
        self.returncode = returncode

    def wait(self):
        return self.returncode


def logged(tmp_path, name, text, returncode=0):
    (tmp_path / f"{name}.log").write_text(text)
    return power.finish(name, Finished(returncode), tmp_path)


def test_clock_counted_in_total(tmp_path):
    analog = logged(tmp_path, "power_analog", "analog_uw = 140.0\nref_uw = 0.3\n")
    logic = logged(tmp_path, "power_logic", "logic_uw            =  4.5e+01\nclock_uw = 7.25\n")
    parts = power.totals(analog, logic)
    assert parts["total_uw"] == pytest.approx(192.25)
    assert parts["reference_uw"] == pytest.approx(0.3)


def test_reference_charge_stays_out_of_total(tmp_path):
    low = power.totals({"analog_uw": 100.0, "ref_uw": 1.0}, {"logic_uw": 40.0, "clock_uw": 5.0})
    high = power.totals({"analog_uw": 100.0, "ref_uw": 50.0}, {"logic_uw": 40.0, "clock_uw": 5.0})
    assert low["total_uw"] == high["total_uw"] == pytest.approx(145.0)


def test_missing_clock_figure_fails(tmp_path):
    logic = logged(tmp_path, "power_logic", "logic_uw = 45\n")
    with pytest.raises(power.PowerError, match="clock_uw"):
        power.totals({"analog_uw": 140.0, "ref_uw": 0.3}, logic)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(power.PowerError, match="unreadable"):
        logged(tmp_path, "power_logic", "logic_uw = 4x5\n")


def test_failed_run_fails(tmp_path):
    with pytest.raises(power.PowerError, match="exited with 1"):
        logged(tmp_path, "power_analog", "analog_uw = 140\n", returncode=1)
