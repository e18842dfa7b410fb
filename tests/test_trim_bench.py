import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import trim  # noqa: E402
from test_trim_command import command  # noqa: E402


class FakePart:
    """A part with a straight bias law, a straight offset DAC and a gain of -4, in place of ngspice."""

    def __init__(self, reference, intercept, slope=1.32e-3, gain=-4.0):
        self.reference, self.intercept, self.slope, self.gain = reference, intercept, slope, gain
        self.bias_code = self.offset_code = None
        self.vid = 0.0
        self.log = []

    def set_bias(self, code):
        self.bias_code = code

    def set_offset(self, value):
        self.offset_code = value

    def set_input(self, vid):
        self.vid = vid

    def bias_current(self, code):
        self.set_bias(code)
        self.log.append(("bias", code, self.offset_code))
        return self.reference * (16 + code) / 32

    def output(self):
        self.log.append(("output", self.bias_code, self.offset_code, self.vid))
        # the pins see the input less the drop across the source resistance
        vid = 0.985 * self.vid
        return vid, self.intercept + self.slope * self.offset_code + self.gain * vid

    def offset(self, value):
        self.set_offset(value)
        return self.output()[1]


@pytest.mark.parametrize("reference, intercept, bias_code, offset_code", [
    (11.35e-6, 15.1e-3, 12, -11), (9.83e-6, -15.1e-3, 17, 11), (13.87e-6, 0.5e-3, 7, 0)])
def test_bench_trims_through_tester_files(tmp_path, reference, intercept, bias_code, offset_code):
    part = FakePart(reference, intercept)
    bias_path, bias = trim.bias_trim(part, tmp_path, "tt-seed4")
    assert bias.bias.code == bias_code and bias.bias.measured
    assert all(entry[2] == 0 for entry in part.log if entry[0] == "bias")

    result, offsets = trim.offset_trim(part, tmp_path, "tt-seed4", bias_path, bias.bias.code)
    assert result.offset.code == offset_code and result.offset.measured
    assert all(entry[1] == bias_code for entry in part.log if entry[0] == "output")
    assert result.gain == pytest.approx(-4.0)
    assert result.offset_input == pytest.approx((intercept + 1.32e-3 * offset_code) / 4, abs=1e-12)
    assert offsets[0] == pytest.approx(intercept)

    assert (tmp_path / "offset.csv").read_text().splitlines()[1].startswith(f"tt-seed4,{bias_code},-32,0,")

    # the command, run on the bench's tester files, writes the bench's result
    out = tmp_path / "command.csv"
    run = subprocess.run([command(), "--bias", str(bias_path), "--offset", str(tmp_path / "offset.csv"),
                          "--out", str(out)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (tmp_path / "trim.csv").read_text()


def test_bench_stops_on_refused_data(tmp_path):
    part = FakePart(11.35e-6, 15.1e-3, slope=0.0)
    bias_path, bias = trim.bias_trim(part, tmp_path, "tt")
    with pytest.raises(trim.robia_trim.TrimError, match="does not follow the DAC"):
        trim.offset_trim(part, tmp_path, "tt", bias_path, bias.bias.code)
    assert not (tmp_path / "trim.csv").exists()


def test_part_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert trim.part_name() == "ss_cold-seed7"
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert trim.part_name() == "ss_cold"
