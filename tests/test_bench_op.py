import pathlib
import sys

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import op  # noqa: E402
from netlist import NetlistError, mos_devices, parse_subckts  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def two_level():
    return parse_subckts((CASES / "two_level.spice").read_text())


def test_devices_resolve_to_top_level_nets():
    devices = {path: (model, nets) for path, model, nets in mos_devices(two_level(), "robia", "xdut")}
    assert set(devices) == {"xdut.xcore.x1.xm1", "xdut.xcore.x1.xm2", "xdut.xm9"}
    model, nets = devices["xdut.xcore.x1.xm1"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert nets == {"d": "xdut.outp", "g": "xdut.inp", "s": "xdut.xcore.x1.tail", "b": "xdut.vss"}
    assert devices["xdut.xcore.x1.xm2"][1]["g"] == "xdut.off"


def test_switches_and_devices_outside_the_core_are_left_out():
    assert op.stack_devices(two_level()) == [("xdut.xcore.x1.xm1", "sky130_fd_pr__nfet_01v8_lvt")]


def test_margin_is_vds_less_vdsat_and_the_least_is_found_in_either_order():
    devices = [("a.xm1", "sky130_fd_pr__nfet_01v8"), ("a.xm2", "sky130_fd_pr__pfet_01v8")]
    log = "\n".join([
        "@m.a.xm1.msky130_fd_pr__nfet_01v8[vds] = 4.000000e-01",
        "@m.a.xm1.msky130_fd_pr__nfet_01v8[vdsat] = 1.500000e-01",
        "@m.a.xm2.msky130_fd_pr__pfet_01v8[vds] = -3.000000e-01",
        "@m.a.xm2.msky130_fd_pr__pfet_01v8[vdsat] = -2.000000e-01",
    ])
    margins = op.parse_values(log, devices)
    assert min(margins) == pytest.approx((0.1, "a.xm2"))
    assert min(op.parse_values(log, list(reversed(devices)))) == pytest.approx((0.1, "a.xm2"))
    assert dict((p, m) for m, p in margins)["a.xm1"] == pytest.approx(0.25)


def test_missing_device_value_fails():
    devices = [("a.xm1", "sky130_fd_pr__nfet_01v8")]
    with pytest.raises(op.MeasureError):
        op.parse_values("@m.a.xm1.msky130_fd_pr__nfet_01v8[vds] = 0.4", devices)


def test_garbled_value_fails():
    devices = [("a.xm1", "sky130_fd_pr__nfet_01v8")]
    log = "@m.a.xm1.msky130_fd_pr__nfet_01v8[vds] = 0.4x\n@m.a.xm1.msky130_fd_pr__nfet_01v8[vdsat] = 0.1"
    with pytest.raises(op.MeasureError):
        op.parse_values(log, devices)


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        parse_subckts(".subckt a x y\nXM1 x y y y sky130_fd_pr__nfet_01v8 W=1 L=1\n")


def test_undefined_cell_fails():
    subckts = parse_subckts(".subckt robia a\nx1 a missing\n.ends\n")
    with pytest.raises(NetlistError):
        mos_devices(subckts, "robia", "xdut")


def test_gates_behind_inverters_of_a_control_line_are_left_out():
    subckts = two_level()
    subckts["robia"] = subckts.pop("robia_with_header")
    assert op.stack_devices(subckts) == [("xdut.xcore.xm7", "sky130_fd_pr__nfet_01v8")]


def test_reference_devices_that_feed_a_core_line_are_kept():
    subckts = two_level()
    subckts["robia"] = subckts.pop("robia_with_ref")
    assert op.stack_devices(subckts) == [("xdut.xref.xm1", "sky130_fd_pr__pfet_01v8"),
                                         ("xdut.xcore.x1.xm1", "sky130_fd_pr__nfet_01v8_lvt")]


def test_operating_point_with_hold_high_fails():
    with pytest.raises(op.MeasureError, match="hold is still high"):
        op.parse_hold("v(xdut.hold) = 1.6e+00\nv(vdd) = 1.7e+00\n")
    assert op.parse_hold("v(xdut.hold) = 2.0e-03\nv(vdd) = 1.7e+00\n") == pytest.approx(2e-3)


def test_operating_point_without_hold_fails():
    with pytest.raises(op.MeasureError):
        op.parse_hold("v(vdd) = 1.7e+00\n")


def test_a_drawn_core_in_the_netlist_replaces_its_level():
    drawn = ".subckt robia_core vdd vss vg_p vg_n outp outn fold_p fold_n in_nbias in_pbias in_ptail\n" \
            "+ out_nbias out_pbias cm_nbias off on hold hold_b sense_p sense_n\n.ends\n"
    assert op.levels_needed(drawn) == ["spice/robia.spice"]
    assert op.levels_needed("") == list(op.LEVELS)


def test_shorted_dummies_are_left_out():
    subckts = two_level()
    subckts["robia"] = subckts.pop("robia_with_dummy")
    assert op.stack_devices(subckts) == [("xdut.xcore.x1.xm1", "sky130_fd_pr__nfet_01v8_lvt")]


def test_inverters_with_drain_and_source_swapped_are_still_logic():
    subckts = two_level()
    subckts["robia"] = subckts.pop("robia_with_swapped")
    assert op.stack_devices(subckts) == [("xdut.xcore.xm7", "sky130_fd_pr__nfet_01v8")]


def test_inputs_at_the_runs_common_mode_pass_and_others_fail():
    log = "v(vdd) = 1.7\nv(inp) = 0.9753\nv(inn) = 0.9748\n"
    assert op.parse_inputs(log, 0.125) == pytest.approx(0.975)
    with pytest.raises(op.MeasureError):
        op.parse_inputs(log, 0.0)
    with pytest.raises(op.MeasureError):
        op.parse_inputs("v(vdd) = 1.7\nv(inp) = 0.975\n", 0.125)


def test_bias_code_of_the_run_reaches_the_deck(monkeypatch, tmp_path):
    seen = {}

    def fake_measure(directory, header, netlist, shift, code=None):
        seen["code"] = code
        return [(0.2, "xdut.xcore.xm1")], {}

    monkeypatch.setattr(op, "measure", fake_measure)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BIAS_CODE", "31")
    op.main()
    assert seen["code"] == 31
    monkeypatch.delenv("SIGNOFF_BIAS_CODE")
    op.main()
    assert seen["code"] is None


def test_garbled_bias_code_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BIAS_CODE", "thirty")
    with pytest.raises(SystemExit) as stop:
        op.main()
    assert "not a number" in str(stop.value)


def test_margins_carry_the_nets_of_their_devices():
    margins = op.with_nets([(0.1, "xdut.xcore.x1.xm1"), (0.3, "xdut.xm9")], two_level())
    assert margins[0] == (0.1, "xdut.xcore.x1.xm1 (d outp, g inp, s xcore.x1.tail)")
    assert margins[1][1].startswith("xdut.xm9 (d ")
