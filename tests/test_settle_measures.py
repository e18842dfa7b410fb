import json
import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
EXPECTED = json.loads((CASES / "settle_known.json").read_text())
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")

# times to 0.1 ns, so a pd threshold at the foot of its 1 ns edge (0.5 ns late) fails; the later
# extremum of the ring case is twice the first, and one pulse alone would read the 50 mV offset as gain
TOLERANCE = {
    "diff_ns": 0.1,
    "cm_ns": 0.1,
    "line_skew_ns": 0.1,
    "ring_ratio": 0.02,
    "cm_peak_mv": 0.1,
    "cm_error_mv": 0.1,
    "vod_hold_mv": 0.1,
    "hold_ns": 0.1,
    "line_share": 0.005,
    "gain_db": 0.01,
}


def run(deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], capture_output=True, text=True,
                            timeout=120, cwd=CASES)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout + result.stderr


@pytest.mark.parametrize("order", sorted(EXPECTED))
@pytest.mark.parametrize("name", sorted(TOLERANCE))
def test_settle_measures_give_the_known_answers(order, name):
    figures, log = run("settle_known_%s.sp" % order)
    expected = EXPECTED[order][name]
    expected = expected if isinstance(expected, list) else [expected]
    assert figures.get(name) == pytest.approx(expected, abs=TOLERANCE[name]), log[-2000:]


def test_hold_that_never_falls_fails_the_hold_figures():
    figures, log = run("settle_stuck_hold.sp")
    assert "out of interval" in log
    assert figures["line_share"] == [0.0]
    assert abs(figures["vod_hold_mv"][0]) > 10
    # window end, 199 ns after pd's edge starts, less half of its 1 ns edge
    assert "hold never fell in pulse 0" in log
    assert figures["hold_ns"] == pytest.approx([198.5], abs=0.1)


def test_missing_hold_node_reads_as_never_released(tmp_path):
    text = (CASES / "settle_known_0.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("vhold ")]
    assert len(lines) == len(text.splitlines()) - 1
    deck = tmp_path / "no_hold.sp"
    deck.write_text("\n".join(lines).replace("../../bench/settle.control",
                                             str(CASES.parents[1] / "bench" / "settle.control")) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    hold = [float(match.group(2)) for match in map(FIGURE.match, result.stdout.splitlines())
            if match and match.group(1) == "hold_ns"]
    assert "hold never fell in pulse 0" in result.stdout
    assert hold == [pytest.approx(198.5, abs=0.1)], result.stdout[-2000:]


def test_deck_loaded_pulsed_stops_the_bench(tmp_path):
    # the measures take the held-on run from the deck as loaded; loaded with held=0 it is pulsed
    text = (CASES / "settle_known_0.sp").read_text()
    assert ".param vdd=1.8 held=1" in text
    text = text.replace(".param vdd=1.8 held=1", ".param vdd=1.8 held=0")
    text = text.replace("../../bench/settle.control", str(CASES.parents[1] / "bench" / "settle.control"))
    deck = tmp_path / "loaded_pulsed.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    assert result.returncode != 0
    assert "pd rose in the held-on run" in result.stdout + result.stderr
    assert "diff_ns =" not in result.stdout
