import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import model_records  # noqa: E402


@pytest.mark.parametrize("times", [[48.0, 52.5, 50.0], [52.5, 48.0, 50.0]])
def test_settling_record_takes_the_worst_pulse(times):
    assert model_records.settle_cell(times, None) == ("52.50 ns", "met")


def test_settling_record_marks_a_late_or_unsettled_pulse_and_a_failed_run():
    assert model_records.settle_cell([48.0, 100.5], None) == ("100.50 ns", "missed")
    assert model_records.settle_cell([48.0, math.inf], None) == ("not settled in the window", "missed")
    cell, status = model_records.settle_cell(None, "ngspice exited with 1")
    assert status == "failed" and "ngspice exited with 1" in cell


def test_distortion_record_against_the_limit():
    assert model_records.thd_cells(-72.5, None) == ["-72.5 dBc", "met"]
    assert model_records.thd_cells(-30.2, None) == ["-30.2 dBc", "missed"]
    assert model_records.thd_cells(None, "no fundamental")[1] == "failed"
