import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import trimmed  # noqa: E402

SUPPLY_LOG = """\
Circuit: robia supply: current held on, then with pd high after the nodes settle
ion                 =  9.617800e-04 from=  6.000000e-07 to=  1.100000e-06
idd_on_ua = 961.78
idd_off_ua = 0.0037043
startup_off_na = 0.5
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the log that the test writes, in place of a simulation."""
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "canned.log"
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\ncat "{log}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return log


def test_supply_figures_are_read_from_the_log(tmp_path, fake_ngspice):
    fake_ngspice.write_text(SUPPLY_LOG)
    figures = trimmed.run_deck(tmp_path, "supply", "title\n.end\n", trimmed.SUPPLY)
    assert figures == {"idd_on_ua": pytest.approx(961.78), "idd_off_ua": pytest.approx(0.0037043)}


def test_supply_log_without_the_current_fails(tmp_path, fake_ngspice):
    fake_ngspice.write_text(SUPPLY_LOG.replace("idd_on_ua = 961.78\n", ""))
    with pytest.raises(trimmed.SimulationError, match="idd_on_ua"):
        trimmed.run_deck(tmp_path, "supply", "title\n.end\n", trimmed.SUPPLY)


def test_garbled_supply_figure_fails(tmp_path, fake_ngspice):
    fake_ngspice.write_text(SUPPLY_LOG.replace("961.78", "961.7.8"))
    with pytest.raises(trimmed.SimulationError, match="unreadable"):
        trimmed.run_deck(tmp_path, "supply", "title\n.end\n", trimmed.SUPPLY)


def test_failed_supply_measure_fails(tmp_path, fake_ngspice):
    fake_ngspice.write_text("Error: measure  ion  (AVG) : out of interval\n" + SUPPLY_LOG)
    with pytest.raises(trimmed.SimulationError, match="ion"):
        trimmed.run_deck(tmp_path, "supply", "title\n.end\n", trimmed.SUPPLY)


def test_supply_deck_takes_the_code_after_the_fixture_and_the_drawn_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_lowrc_hot\n.temp 125\n.param vdd=1.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice/robia_core.spice").read_text())
    deck = trimmed.coded_deck(ROOT, "bench/supply.sp", str(header), str(netlist), 3).splitlines()

    assert deck[0].endswith("(bias code 3 from the trim procedure)")
    fixture = deck.index(f'.include "{ROOT / "bench/fixture.spice"}"')
    assert deck[fixture + 1:fixture + 3] == [".param vdd=1.7", ".param bias_code=3"]
    assert not any("spice/robia_core.spice" in line for line in deck)
    assert f'.include "{ROOT / "spice/robia.spice"}"' in deck
    assert "tran 0.5n 10u 0 5n" in deck


@pytest.mark.parametrize("arguments, code", [(["nonsense"], 2), ([], 2), (["op"], 1), (["supply"], 1)])
def test_unknown_mode_or_missing_run_folder_fails(arguments, code):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "bench/trimmed.py"), *arguments], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stderr
