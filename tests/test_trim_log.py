import pathlib
import sys

BENCH = pathlib.Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

from trim import reported_failures  # noqa: E402


def test_recovered_gmin_stepping_is_no_failure():
    output = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
              "Note: Starting true gmin stepping", "Note: True gmin stepping completed",
              "vod                 =  3.301255e-06 from=  2.500000e-07 to=  3.000000e-07"]
    assert reported_failures(output) == []


def test_every_stepping_method_failed():
    output = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
              "Warning: source stepping failed", "Error: DC operating point analysis failed"]
    assert reported_failures(output) == output


def test_failure_after_a_completed_method_stays():
    output = ["Note: True gmin stepping completed", "Warning: Dynamic gmin stepping failed"]
    assert reported_failures(output) == ["Warning: Dynamic gmin stepping failed"]


def test_failed_measure_is_reported():
    output = ["Error: measure  vod  (avg) : no data", "Note: Source stepping completed"]
    assert reported_failures(output) == ["Error: measure  vod  (avg) : no data"]
