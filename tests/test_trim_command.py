import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
FILES = CASES / "trim_files"
ANSWERS = json.loads((CASES / "trim_files.json").read_text())


def command():
    # the console script that pip installs beside this interpreter, else the one on PATH
    beside = Path(sys.executable).parent / "robia-trim"
    found = str(beside) if beside.exists() else shutil.which("robia-trim")
    assert found, "robia-trim is not installed (python3 -m pip install ./trim)"
    return found


def run(*arguments, cwd=None):
    return subprocess.run([command(), *map(str, arguments)], capture_output=True, text=True, cwd=cwd, timeout=60)


def case(name, group="good"):
    return next(entry for entry in ANSWERS[group] if entry["name"] == name)


def inputs(entry):
    arguments = ["--bias", FILES / entry["bias"]]
    if entry["offset"]:
        arguments += ["--offset", FILES / entry["offset"]]
    return arguments


def test_help():
    result = run("--help")
    assert result.returncode == 0
    assert "usage: robia-trim" in result.stdout
    for option in ("--bias", "--offset", "--out"):
        assert option in result.stdout


def test_good_run(tmp_path):
    out = tmp_path / "trim.csv"
    result = run(*inputs(case("msb_short")), "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines() == [
        "msb_short: bias code 16, +0.00 % (measured), offset code -34, +0.152 mV at the input (measured)"]
    header, row = out.read_text().splitlines()
    assert header.startswith("part,bias_code,ibias_ua,bias_error_pct,bias_basis,offset_code,offset_mv")
    # 0.6 mV at the output over a gain of 3.95
    assert row == "msb_short,16,10.0000,0.000,measured,-34,0.1519,measured,-3.9500,,"


def test_open_search_names_next_codes(tmp_path):
    out = tmp_path / "trim.csv"
    result = run(*inputs(case("positive_probes")), "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "measure next: offset codes -27"
    assert out.read_text().splitlines()[1] == "positive_probes,16,10.0000,0.000,measured,-27,0.1114,predicted,-3.9500,,-27"

    result = run(*inputs(case("slow_probes")), "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["slow_probes: bias code 26, +1.06 % (predicted)",
                                          "measure next: bias codes 25 26"]
    assert out.read_text().splitlines()[1] == "slow_probes,26,10.1062,1.062,predicted,,,,,25 26,"


def assert_refused(result, out, message):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("robia-trim: ") and message in lines[0]
    assert not out.exists()
    assert not [path for path in out.parent.iterdir() if path.name.startswith(f".{out.name}.")]


@pytest.mark.parametrize("entry", ANSWERS["bad"], ids=lambda entry: entry["name"])
def test_bad_input_refused(tmp_path, entry):
    out = tmp_path / "trim.csv"
    assert_refused(run(*inputs(entry), "--out", out), out, entry["message"])


def test_missing_and_empty_files_refused(tmp_path):
    out = tmp_path / "trim.csv"
    good = FILES / "nominal.bias.csv"
    assert_refused(run("--bias", tmp_path / "absent.csv", "--out", out), out, "no such file")
    assert_refused(run("--bias", good, "--offset", tmp_path / "absent.csv", "--out", out), out, "no such file")
    (tmp_path / "empty.csv").write_bytes(b"")
    assert_refused(run("--bias", tmp_path / "empty.csv", "--out", out), out, "empty file")
    assert_refused(run("--bias", good, "--offset", tmp_path / "empty.csv", "--out", out), out, "empty file")


def test_result_never_overwrites_a_tester_file(tmp_path):
    bias = tmp_path / "bias.csv"
    shutil.copy(FILES / "nominal.bias.csv", bias)
    before = bias.read_bytes()
    result = run("--bias", bias, "--out", bias)
    assert result.returncode == 1 and "would overwrite a tester file" in result.stderr
    assert bias.read_bytes() == before


def test_unwritable_result_leaves_nothing(tmp_path):
    out = tmp_path / "absent" / "trim.csv"
    result = run("--bias", FILES / "nominal.bias.csv", "--out", out)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and "cannot be written" in result.stderr
    assert not out.parent.exists()


@pytest.mark.parametrize("arguments, message", [
    ((), "the following arguments are required: --bias, --out"),
    (("--bias", FILES / "nominal.bias.csv"), "required: --out"),
    (("--bias", FILES / "nominal.bias.csv", "--out", "x.csv", "--gain", "4"), "unrecognized arguments: --gain 4"),
])
def test_bad_arguments(tmp_path, arguments, message):
    result = run(*arguments, cwd=tmp_path)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("robia-trim: ") and message in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_module_runs_as_command(tmp_path):
    out = tmp_path / "trim.csv"
    result = subprocess.run([sys.executable, "-m", "robia_trim", *map(str, inputs(case("nominal"))), "--out", out],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[1] == "nominal,16,10.0000,0.000,measured,,,,,,"
