import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from model_fit import ModelError  # noqa: E402


def test_figures_are_read_by_name():
    log = "diff_ns = 49.631\nnoise line\ncm_ns = 30.5\n"
    assert model.figures(log, ("diff_ns", "cm_ns"), "run") == {"diff_ns": 49.631, "cm_ns": 30.5}


@pytest.mark.parametrize("log", ["cm_ns = 30.5\n", "diff_ns = 4x.6\ncm_ns = 30.5\n", "diff_ns = nan\ncm_ns = 1\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ModelError):
        model.figures(log, ("diff_ns", "cm_ns"), "run")


def test_settle_error_is_signed_and_relative_to_the_transistors():
    assert model.settle_error(55.0, 50.0) == pytest.approx(10.0)
    assert model.settle_error(45.0, 50.0) == pytest.approx(-10.0)
    assert model.settle_error(50.0, 45.0) == pytest.approx(100 * 5 / 45)
    with pytest.raises(ModelError):
        model.settle_error(50.0, 0.0)


def test_wrapper_puts_every_parameter_on_the_instance_and_brings_out_the_lines():
    parameters = {name: index + 1.5 for index, name in enumerate(model.PARAMETERS)}
    text = model.wrapper(parameters)
    for name, value in parameters.items():
        assert f"{name}={value:.6g}" in text
    assert ".subckt robia vdd vss inp inn outp outn pd" in text
    for line in ("in_nbias", "in_pbias", "in_ptail", "out_nbias", "out_pbias", "cm_nbias"):
        assert f"vline_{line} {line} bias 0" in text
    del parameters["sr"]
    with pytest.raises(KeyError):
        model.wrapper(parameters)


def decks(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return model.Decks(ROOT, str(header), str(netlist))


def test_settle_decks_place_the_cells_or_the_model(tmp_path):
    schematic = decks(tmp_path, ".subckt robia_ref vdd vss\n.ends\n")
    transistors = schematic.settle()
    assert f'.include "{ROOT / "spice/robia_core.spice"}"' in transistors
    assert f'.include "{ROOT / "bench/settle.control"}"' in transistors
    assert transistors.index("fixture.spice") < transistors.rindex(".param vdd=1.8")

    extracted = decks(tmp_path, ".subckt robia_core vdd vss\n.ends\n")
    assert "spice/robia_core.spice" not in extracted.settle()

    with_model = schematic.settle(tmp_path / "wrapper.spice")
    assert f'.include "{tmp_path / "wrapper.spice"}"' in with_model
    assert "spice/robia.spice" not in with_model and "cells.spice" not in with_model
    assert "(Verilog-A model)" in with_model.splitlines()[0]


def ngspice_run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return model.run(tmp_path, "case", text)


def test_run_fails_on_a_netlist_error(tmp_path):
    with pytest.raises(ModelError):
        ngspice_run(tmp_path, "bad\nx1 a 0 nosuch\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")


def test_run_fails_on_a_measure_outside_may_fail(tmp_path):
    deck = "meas\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x when v(a)=2\n.endc\n.end\n"
    with pytest.raises(ModelError):
        ngspice_run(tmp_path, deck)
    # the same failure under a name that the settle bench lets fail is no error
    assert "last" in model.MAY_FAIL
    ngspice_run(tmp_path, deck.replace("meas tran x", "meas tran last"))


def bench(tmp_path, cwd, netlist_text):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "bench/model.py")], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_without_the_compiled_model_exits_non_zero(tmp_path):
    result = bench(tmp_path, tmp_path, "")
    assert result.returncode != 0
    assert "robia.osdi" in result.stderr
    assert "settle_error_pct" not in result.stdout


def test_bench_whose_block_simulation_fails_exits_non_zero(tmp_path):
    if not (ROOT / model.OSDI).is_file():
        pytest.fail(f"{model.OSDI} is not built (make sim)")
    # cells that define nothing leave robia_ref undefined, so the first block simulation fails
    result = bench(tmp_path, ROOT, "* no cells\n")
    assert result.returncode != 0
    assert "model_power" in result.stderr
    assert "settle_error_pct" not in result.stdout
