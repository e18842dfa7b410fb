import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def case(name):
    return (CASES / name).read_text()


# hold delay: the latest of the three pulses, as the settle bench prints it

def test_hold_delay_first_pulse_latest():
    assert datasheet.hold_delay_ns(case("settle_first_late.log")) == pytest.approx(27.3573, abs=1e-3)


def test_hold_delay_last_pulse_latest():
    assert datasheet.hold_delay_ns(case("settle_last_late.log")) == pytest.approx(27.4, abs=1e-3)


def test_hold_that_never_falls_fails():
    with pytest.raises(datasheet.DatasheetError, match="hold never fell in pulse 1"):
        datasheet.hold_delay_ns(case("settle_hold_stuck.log"))


def test_settle_log_without_hold_delay_fails():
    with pytest.raises(datasheet.DatasheetError, match="no hold_ns"):
        datasheet.hold_delay_ns(case("startup_lines.log"))


def test_garbled_hold_delay_fails():
    with pytest.raises(datasheet.DatasheetError, match="unreadable hold_ns"):
        datasheet.hold_delay_ns(case("settle_hold_garbled.log"))


def test_two_hold_delays_fail():
    log = case("settle_first_late.log") + case("settle_last_late.log")
    with pytest.raises(datasheet.DatasheetError, match="2 hold_ns lines"):
        datasheet.hold_delay_ns(log)


# bias lines: latest of every line, not the skew or the reference

def test_latest_line():
    assert datasheet.latest_line_ns(case("startup_lines.log")) == pytest.approx(21.25)


def test_latest_line_in_reversed_order():
    reversed_log = "\n".join(reversed(case("startup_lines.log").splitlines()))
    assert datasheet.latest_line_ns(reversed_log) == pytest.approx(21.25)


def test_startup_log_without_lines_fails():
    with pytest.raises(datasheet.DatasheetError, match="no bias-line times"):
        datasheet.latest_line_ns(case("settle_last_late.log"))


# values and their spread over the corners

def test_spread_takes_tt_as_typical():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.spread(values["settle_diff"]) == (31.2, 49.6, 76.9)
    assert datasheet.spread(list(reversed(values["settle_diff"]))) == (31.2, 49.6, 76.9)
    assert datasheet.spread(values["cm_error"]) == (-7.3, 0.91, 5.5)


def test_spread_takes_the_one_tt_point_of_a_row_with_its_own_conditions():
    records = [("ss_cold temp=27 vdd=1.8", 1.41, "%"), ("tt temp=27 vdd=1.8", -0.43, "%"),
               ("ff_cold temp=27 vdd=1.8", -1.3, "%")]
    assert datasheet.spread(records) == (-1.3, -0.43, 1.41)
    samples = [("tt sample 1", 0.2, "mV"), ("tt sample 2", -0.1, "mV")]
    assert datasheet.spread(samples) == (-0.1, None, 0.2)


def test_worst_names_the_corner_of_the_figure():
    values = datasheet.read_values(CASES / "values.csv")
    row = {"name": "cm_error", "min": -50, "max": 50}
    assert datasheet.worst(row, values["cm_error"], -7.3) == (-7.3, "ss_cold")
    assert datasheet.worst(row, list(reversed(values["cm_error"])), 5.5) == (5.5, "ff_cold")


def test_worst_of_a_statistic_names_its_samples():
    records = [("tt sample 1", 2.0, "mV"), ("tt sample 2", -3.0, "mV")]
    assert datasheet.worst({"statistic": "sigma"}, records, 3.54) == (3.54, "tt, sigma of 2 samples")


def test_statistic_as_one_value_keeps_its_where():
    records = [("tt temp=27 vdd=1.8, sigma of 20 samples", 2.92, "mV")]
    assert datasheet.worst({"statistic": "sigma"}, records, 2.92) == (2.92, records[0][0])


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="seventy"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_wrong_header_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a values.csv"):
        datasheet.read_values(CASES / "values_header.csv")


def test_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.read_values(CASES / "absent.csv")


def test_numbers_keep_three_digits():
    assert datasheet.number(76.931) == "76.93"
    assert datasheet.number(0.00014892) == "0.0001489"
    assert datasheet.number(1084.4) == "1084"
    assert datasheet.number(12017.3) == "12017"
    assert datasheet.number(-7.3) == "-7.300"
    assert datasheet.number(0) == "0"
