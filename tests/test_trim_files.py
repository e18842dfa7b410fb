import filecmp
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from robia_trim import (TrimError, plan_bias, plan_offset, read_bias, read_offset, trim_files, write_bias,
                        write_offset, write_result)

CASES = Path(__file__).parent / "cases"
FILES = CASES / "trim_files"
ANSWERS = json.loads((CASES / "trim_files.json").read_text())


def paths(case):
    return FILES / case["bias"], FILES / case["offset"] if case["offset"] else None


@pytest.mark.parametrize("case", ANSWERS["good"], ids=lambda case: case["name"])
def test_known_answer(case):
    trim = trim_files(*paths(case))
    assert trim.part == case["name"]
    assert trim.bias.code == case["bias_code"], case["about"]
    # a predicted current is interpolated between rounded file values, so it may differ from the model by 1e-6
    assert trim.bias.current == pytest.approx(case["ibias_ua"] * 1e-6, rel=1e-6)
    assert trim.bias.error_pct == pytest.approx(case["bias_error_pct"], abs=1e-4)
    assert trim.bias.measured == (case["bias_basis"] == "measured")
    assert list(trim.bias.next_codes) == case["next_bias_codes"]
    if case["offset"] is None:
        assert trim.offset is None and trim.gain is None
        return
    assert trim.offset.code == case["offset_code"], case["about"]
    assert trim.offset.offset == pytest.approx(case["output_offset_mv"] * 1e-3, abs=1e-12)
    assert trim.gain == pytest.approx(case["gain"], rel=1e-9)
    assert trim.offset_input == pytest.approx(case["offset_mv"] * 1e-3, abs=1e-12)
    assert trim.offset.measured == (case["offset_basis"] == "measured")
    assert list(trim.offset.next_codes) == case["next_offset_codes"]


@pytest.mark.parametrize("case", ANSWERS["bad"], ids=lambda case: case["name"])
def test_bad_file_fails(case):
    with pytest.raises(TrimError) as failure:
        trim_files(*paths(case))
    assert case["message"] in str(failure.value), case["about"]
    assert "\n" not in str(failure.value)


def test_missing_and_empty_files(tmp_path):
    good = FILES / "nominal.bias.csv"
    with pytest.raises(TrimError, match="no such file"):
        trim_files(tmp_path / "absent.csv")
    with pytest.raises(TrimError, match="no such file"):
        trim_files(good, tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_bytes(b"")
    with pytest.raises(TrimError, match="empty file"):
        trim_files(tmp_path / "empty.csv")
    with pytest.raises(TrimError, match="empty file"):
        trim_files(good, tmp_path / "empty.csv")
    with pytest.raises(TrimError, match="is a folder"):
        trim_files(tmp_path)


@pytest.mark.parametrize("script, written", [
    ("make_trim_files.py", ["trim_files.json", "trim_files"]),
    ("make_trim_cases.py", ["trim_bias.json", "trim_offset.json"]),
])
def test_generators_reproduce_committed_files(tmp_path, script, written):
    subprocess.run([sys.executable, str(CASES / script), str(tmp_path)], check=True)
    for name in written:
        if (CASES / name).is_dir():
            comparison = filecmp.dircmp(CASES / name, tmp_path / name)
            assert not comparison.left_only and not comparison.right_only, name
            for file in comparison.common_files:
                assert (CASES / name / file).read_bytes() == (tmp_path / name / file).read_bytes(), file
        else:
            assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), name


def test_readers_take_units_and_comments(tmp_path):
    path = tmp_path / "bias.csv"
    path.write_text("\ufeff# lot 7\npart,bias_code,ibias_ua\r\n\r\nW1,0,5.5\r\n# retest\nW1, 16 ,11\n")
    data = read_bias(path)
    assert data.part == "W1"
    assert data.currents == {0: pytest.approx(5.5e-6, rel=1e-12), 16: pytest.approx(11e-6, rel=1e-12)}

    path = tmp_path / "offset.csv"
    path.write_text("part,bias_code,offset_code,vid_mv,vod_mv\nW1,16,-32,0,-40\nW1,16,32,0,44\n"
                    "W1,16,0,-10,42\nW1,16,0,10,-38\n")
    data = read_offset(path)
    assert data.bias_code == 16 and data.gain_code == 0
    assert data.offsets == {-32: pytest.approx(-0.040), 32: pytest.approx(0.044)}
    assert data.gain_points == (pytest.approx((-0.010, 0.042)), pytest.approx((0.010, -0.038)))


def test_writers_round_trip(tmp_path):
    currents = {31: 14.1e-6, 0: 4.9e-6, 16: 9.8e-6}
    write_bias(tmp_path / "bias.csv", "R7", currents, comment="bench")
    assert (tmp_path / "bias.csv").read_text().splitlines()[:3] == ["# bench", "part,bias_code,ibias_ua", "R7,31,14.1"]
    assert read_bias(tmp_path / "bias.csv").currents == pytest.approx(currents, rel=1e-12)

    rows = [(-32, 0.0, -0.0312), (0, 0.0, 0.0121), (32, 0.0, 0.0554), (0, 0.0197, -0.0668)]
    write_offset(tmp_path / "offset.csv", "R7", 17, rows)
    data = read_offset(tmp_path / "offset.csv")
    assert data.part == "R7" and data.bias_code == 17
    assert data.offsets == pytest.approx({-32: -0.0312, 0: 0.0121, 32: 0.0554}, rel=1e-12)
    assert data.gain_points == (pytest.approx((0.0, 0.0121)), pytest.approx((0.0197, -0.0668)))


def test_result_file(tmp_path):
    case = next(case for case in ANSWERS["good"] if case["name"] == "low_gain")
    write_result(tmp_path / "trim.csv", trim_files(*paths(case)))
    header, row, *rest = (tmp_path / "trim.csv").read_text().splitlines()
    assert not rest
    assert header == ("part,bias_code,ibias_ua,bias_error_pct,bias_basis,offset_code,offset_mv,offset_basis,"
                      "gain,next_bias_codes,next_offset_codes")
    # 0.44 mV at the output over a gain of 3.2
    assert row == "low_gain,16,10.0000,0.000,measured,13,0.1375,measured,-3.2000,,"

    case = next(case for case in ANSWERS["good"] if case["name"] == "slow_probes")
    write_result(tmp_path / "trim.csv", trim_files(*paths(case)))
    row = (tmp_path / "trim.csv").read_text().splitlines()[1]
    assert row == "slow_probes,26,10.1062,1.062,predicted,,,,,25 26,"


# the search through files, as a tester runs it, on parts whose best code is known

def run_bias_search(current, tmp_path, probes=(0, 16, 31)):
    path = tmp_path / "bias.csv"
    measured = {code: current(code) for code in probes}
    for _ in range(8):
        write_bias(path, "S1", measured)
        trim = trim_files(path)
        if not trim.bias.next_codes:
            return trim, measured
        assert not set(trim.bias.next_codes) & set(measured)
        measured |= {code: current(code) for code in trim.bias.next_codes}
    raise AssertionError("bias search did not close")


@pytest.mark.parametrize("reference", [6.3e-6, 7.7e-6, 8.86e-6, 9.83e-6, 10.0e-6, 11.35e-6, 13.87e-6, 19.5e-6])
def test_bias_search_finds_best_code(tmp_path, reference):
    def current(code):
        return reference * (16 + code) / 32

    trim, measured = run_bias_search(current, tmp_path)
    best = min(range(32), key=lambda code: abs(current(code) - 10e-6))
    assert trim.bias.code == best and trim.bias.measured
    assert trim.bias.error_pct == pytest.approx(100 * (current(best) - 10e-6) / 10e-6, abs=1e-9)
    assert len(measured) <= 5


@pytest.mark.parametrize("bump, expected", [(-0.04, 17), (0.04, 15)])
def test_bias_search_past_a_bent_code(tmp_path, bump, expected):
    # code 16 bent by 4% either way, so the neighbour on the other side of the target is nearer
    reference = 9.9e-6 if bump < 0 else 10.1e-6

    def current(code):
        return reference * (16 + code) / 32 * (1 + (bump if code == 16 else 0))

    trim, _ = run_bias_search(current, tmp_path, probes=(0, 8, 31))
    assert trim.bias.code == expected


def run_offset_search(vod, tmp_path, bias_code=16):
    bias_path = tmp_path / "bias.csv"
    write_bias(bias_path, "S1", {code: 10e-6 * (16 + code) / 32 for code in (0, 16, 31)})
    path = tmp_path / "offset.csv"
    rows = [(code, 0.0, vod(code)) for code in (-32, 0, 32)] + [(0, 0.02, vod(0) - 4 * 0.02)]
    for _ in range(8):
        write_offset(path, "S1", bias_code, rows)
        trim = trim_files(bias_path, path)
        if not trim.offset.next_codes:
            return trim, {code for code, vid, _ in rows if vid == 0}
        rows += [(code, 0.0, vod(code)) for code in trim.offset.next_codes]
    raise AssertionError("offset search did not close")


@pytest.mark.parametrize("intercept", [-60e-3, -23.1e-3, -4.5e-3, 0.0, 0.7e-3, 17.9e-3, 52.3e-3])
def test_offset_search_finds_best_code(tmp_path, intercept):
    def vod(code):
        return intercept + 1.32e-3 * code

    trim, measured = run_offset_search(vod, tmp_path)
    best = min(range(-63, 64), key=lambda code: abs(vod(code)))
    assert trim.offset.code == best and trim.offset.measured
    assert trim.offset_input == pytest.approx(vod(best) / 4, abs=1e-12)
    assert len(measured) <= 5


@pytest.mark.parametrize("near, far, expected", [(0.6e-3, -0.4e-3, -11), (0.6e-3, -0.8e-3, -10)])
def test_offset_search_keeps_best_measured(tmp_path, near, far, expected):
    bent = {-10: near, -11: far}

    def vod(code):
        return bent.get(code, 10.4e-3 + 1e-3 * code)

    trim, measured = run_offset_search(vod, tmp_path)
    assert {-10, -11} <= measured
    assert trim.offset.code == expected
    assert trim.offset.offset == pytest.approx(bent[expected])


# the planners alone

@pytest.mark.parametrize("codes, currents, code, following", [
    ([0, 16, 31], [5e-6, 10e-6, 14.6875e-6], 16, ()),
    ([31, 16, 0], [14.6875e-6, 10e-6, 5e-6], 16, ()),
    ([0, 16, 31], [4.2e-6, 8.4e-6, 12.3375e-6], 22, (22, 23)),
    ([0, 16, 31, 23, 22], [4.2e-6, 8.4e-6, 12.3375e-6, 10.2375e-6, 9.975e-6], 22, ()),
    ([0, 31], [4.4e-6, 12.925e-6], 20, (20, 21)),
    ([0, 31, 20, 21], [4.4e-6, 12.925e-6, 9.9e-6, 10.45e-6], 20, ()),
    ([0, 31, 21, 20], [4.4e-6, 12.925e-6, 10.05e-6, 9.6e-6], 21, ()),
    ([0, 16], [11e-6, 22e-6], 0, ()),
    ([8, 31], [4.2e-6, 6.6e-6], 31, ()),
])
def test_plan_bias(codes, currents, code, following):
    plan = plan_bias(codes, currents)
    assert plan.code == code
    assert plan.next_codes == following
    assert plan.measured == (code in codes)


@pytest.mark.parametrize("codes, offsets, code, following", [
    ([-32, 0, 32], [-30e-3, 2e-3, 34e-3], -2, (-2,)),
    ([32, 0, -32], [34e-3, 2e-3, -30e-3], -2, (-2,)),
    ([-32, 0, 32], [-34e-3, -2e-3, 30e-3], 2, (2,)),
    ([-32, 0, 32, 2], [-34e-3, -2e-3, 30e-3, 0.1e-3], 2, ()),
    ([-32, 0, 32], [-32.2e-3, -0.2e-3, 31.8e-3], 0, ()),
])
def test_plan_offset(codes, offsets, code, following):
    plan = plan_offset(codes, offsets)
    assert plan.code == code
    assert plan.next_codes == following
    assert plan.slope == pytest.approx(1e-3, rel=0.01)


def test_doc_examples(tmp_path):
    # the example files of doc/trim.rst, in the order bias, offset, result
    text = (Path(__file__).resolve().parents[1] / "doc" / "trim.rst").read_text()
    blocks = [block for block in re.findall(r"::\n\n((?:   .*\n)+)", text) if block.startswith("   part,")]
    bias, offset, result = ["".join(line[3:] + "\n" for line in block.splitlines()) for block in blocks]
    (tmp_path / "bias.csv").write_text(bias)
    (tmp_path / "offset.csv").write_text(offset)
    write_result(tmp_path / "trim.csv", trim_files(tmp_path / "bias.csv", tmp_path / "offset.csv"))
    assert (tmp_path / "trim.csv").read_text() == result
