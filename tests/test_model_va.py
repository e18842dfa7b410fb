import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import model_fit  # noqa: E402

PARAMETERS = {
    "rin": 3000.0, "rf": 12000.0, "cin": 200e-15, "a0": 1500.0, "fu": 140e6, "fz": 65e6, "fp2": 150e6,
    "qp2": 0.9, "sr": 100e6, "vos": 0.5e-3, "os_step": 0.27e-3, "swing_low": 0.03, "swing_high": 0.04,
    "fcm": 50e6, "cm_offset": 4e-3, "t_hold": 16e-9, "t_fall": 0.3e-9, "t_start": 6e-9, "t_bias": 2.5e-9,
    "idd_on": 1.1e-3, "idd_off": 50e-9, "imon": 11e-6,
}
VDD, VID = 1.8, 0.25
PINS = model.PINS
PROBES = "v(pd) v(xdut.hold) i(vsupply) i(vmon) v(outp) v(outn) v(inp) v(inn) v(vdd) " + " ".join(
    f"v(xdut.{line})" for line in model_fit.CORE_LINES)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "robia.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/robia.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi '{osdi}'\n")
    (folder / "wrapper.spice").write_text(model.wrapper(PARAMETERS))
    return folder


def simulate(folder, name, body, control, pins=PINS):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"robia model test: {name}",
        f".param vdd={VDD}",
        ".temp 27",
        f'.include "{folder / "wrapper.spice"}"',
        f'.include "{ROOT / "bench/fixture.spice"}"',
        f"xdut {pins} robia",
        *body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *control,
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Error" not in log, log[-3000:]
    return log


def inputs(vid):
    return [f"vinp inp_src 0 dc {{vcm+{vid / 2}}} ac 0.5", f"vinn inn_src 0 dc {{vcm-{vid / 2}}} ac -0.5",
            "rinp inp_src inp 50", "rinn inn_src inn 50"]


def closed_loop(vid):
    """Settled vod of the loop with the test's gain, network and offset."""
    a0, beta = PARAMETERS["a0"], PARAMETERS["rin"] / (PARAMETERS["rin"] + PARAMETERS["rf"])
    return (a0 * PARAMETERS["vos"] - a0 * (1 - beta) * vid) / (1 + a0 * beta)


def test_model_compiles_and_powers_up_as_its_parameters_say(compiled):
    simulate(compiled, "power", [
        "vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)", "rpd pd_src pd 50", *inputs(VID),
    ], ["tran 0.1n 350n 0 1n", f"wrdata power.txt {PROBES}"])
    table = model_fit.read_table(compiled / "power.txt")
    found = model_fit.power_up(table, 100e-9, 350e-9)

    assert found["t_hold"] == pytest.approx(PARAMETERS["t_hold"], abs=20e-12)
    assert found["t_fall"] == pytest.approx(PARAMETERS["t_fall"], rel=0.05)
    start, constant = model_fit.bias_rise(found["line_half"], found["line_most"])
    assert start == pytest.approx(PARAMETERS["t_start"], abs=0.1e-9)
    assert constant == pytest.approx(PARAMETERS["t_bias"], rel=0.03)
    for name in ("idd_on", "idd_off", "imon"):
        assert found[name] == pytest.approx(PARAMETERS[name], rel=2e-3), name

    # hold and the bias probe are driven nodes: hold at the supply while off, the share near 1 once on
    time = table["time"]
    assert model_fit.value_at(time, table["v(xdut.hold)"], 99e-9) == pytest.approx(VDD, abs=1e-3)
    assert model_fit.value_at(time, table["v(xdut.in_nbias)"], 340e-9) == pytest.approx(1.0, abs=1e-3)

    # vod = -4 vid from rf over rin, less the loop's gain error, plus the offset
    vod = table["v(outp)"] - table["v(outn)"]
    vid = table["v(inp)"] - table["v(inn)"]
    settled = model_fit.mean_over(time, vod, 340e-9, 350e-9)
    assert settled == pytest.approx(closed_loop(model_fit.mean_over(time, vid, 340e-9, 350e-9)), abs=0.2e-3)
    # shorted while hold is high
    assert abs(model_fit.value_at(time, vod, 110e-9)) < 1e-3


def test_open_loop_response_gives_back_the_loop_parameters(compiled):
    simulate(compiled, "open", ["vpd pd_src 0 0", "rpd pd_src pd 50", *inputs(0.0)], [
        "ac dec 40 1k 1g",
        "wrdata open.txt v(outp) v(outn) v(inp) v(inn) v(n.xdut.nrobia#vg_p) v(n.xdut.nrobia#vg_n) i(vinp) i(vinn)",
    ])
    table = model_fit.read_table(compiled / "open.txt")
    table["v(xdut.vg_p)"] = table.pop("v(n.xdut.nrobia#vg_p)")
    table["v(xdut.vg_n)"] = table.pop("v(n.xdut.nrobia#vg_n)")
    found = model_fit.loop_parameters(table)
    for name in ("rin", "rf", "cin", "a0", "fu"):
        assert found[name] == pytest.approx(PARAMETERS[name], rel=1e-3), name
    # the 10 ohm output resistance into 1 pF adds a pole at 16 GHz, which the fit takes into the pair
    for name in ("fz", "fp2", "qp2"):
        assert found[name] == pytest.approx(PARAMETERS[name], rel=0.02), name


def test_held_on_steps_give_back_slew_rate_offsets_and_swing(compiled):
    simulate(compiled, "steps", ["vpd pd_src 0 0", "rpd pd_src pd 50", *model.held_stimulus()],
             [f"tran 0.1n {model.STEPS['under']:.6g} 0 1n", "wrdata steps.txt v(outp) v(outn) v(inp) v(inn) v(vdd)"],
             pins=model.STEP_PINS)
    beta = PARAMETERS["rin"] / (PARAMETERS["rin"] + PARAMETERS["rf"])
    found = model_fit.held_steps(model_fit.read_table(compiled / "steps.txt"), model.STEPS,
                                 PARAMETERS["a0"], beta, model.OS_CODE)
    print(found)
    assert found["sr"] == pytest.approx(PARAMETERS["sr"], rel=0.05)
    for name in ("vos", "os_step", "cm_offset"):
        assert found[name] == pytest.approx(PARAMETERS[name], rel=0.01), name
    for name in ("swing_low", "swing_high"):
        assert found[name] == pytest.approx(PARAMETERS[name], abs=5e-3), name
