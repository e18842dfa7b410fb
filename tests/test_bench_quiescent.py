import pathlib
import sys

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import op  # noqa: E402
from netlist import NetlistError, mos_devices, mos_size, parse_subckts  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# W/L times m of each role in tests/cases/class_ab.spice, from its schematic sizes
SIZES = {"output_pmos_p": 21.6 / 0.5, "output_pmos_n": 21.6 / 0.5,
         "output_nmos_p": 18 / 0.35, "output_nmos_n": 18 / 0.35,
         "stack_pmos": 3.6 / 0.5, "stack_upper_pmos": 28 / 0.35,
         "stack_nmos": 3 / 0.35, "stack_upper_nmos": 12 / 0.35,
         "float_pmos_p": 42 / 0.42, "float_pmos_n": 42 / 0.42,
         "float_nmos_p": 18 / 0.42, "float_nmos_n": 18 / 0.42}


def class_ab(top="robia"):
    subckts = parse_subckts((CASES / "class_ab.spice").read_text())
    subckts["robia"] = subckts.pop(top)
    return subckts


def sizes(groups):
    return {role: sum(size for _, _, size in members) for role, members in groups.items()}


# sizes and parameters

def test_size_is_total_width_over_length_times_m():
    assert mos_size({"w": "21.6", "l": "0.5", "nf": "6", "m": "1"}) == pytest.approx(43.2)
    assert mos_size({"w": "3.6", "l": "0.5", "mult": "4", "m": "4"}) == pytest.approx(28.8)
    assert mos_size({"w": "3", "l": "0.35"}) == pytest.approx(3 / 0.35)


@pytest.mark.parametrize("parameters", [{"l": "0.5"}, {"w": "1"}, {"w": "{wout}", "l": "0.5"},
                                        {"w": "1", "l": "0"}, {"w": "1", "l": "0.5", "m": "x"}])
def test_size_without_a_plain_positive_width_and_length_fails(parameters):
    with pytest.raises(NetlistError):
        mos_size(parameters)


def test_devices_carry_their_parameters_when_asked():
    devices = {path: values for path, _, _, values in mos_devices(class_ab(), "robia", "xdut", parameters=True)}
    assert devices["xdut.xcore.xoutput.xm3"]["w"] == "21.6"
    assert devices["xdut.xcore.xoutput.xm3"]["nf"] == "6"
    assert devices["xdut.xcore.xoutput.xm3"]["ad"] == "int((nf+1)/2) * W/nf * 0.29".lower()
    assert len(mos_devices(class_ab(), "robia", "xdut")[0]) == 3


# devices found by connection

def test_schematic_roles_are_the_named_devices():
    groups = op.class_ab_groups(class_ab())
    paths = {role: [path for path, _, _ in members] for role, members in groups.items()}
    named = {"output_pmos_p": "xoutput.xm3", "output_pmos_n": "xoutput.xm4", "output_nmos_p": "xoutput.xm5",
             "output_nmos_n": "xoutput.xm6", "stack_pmos": "xoutput.xm8", "stack_upper_pmos": "xoutput.xm9",
             "stack_upper_nmos": "xoutput.xm10", "stack_nmos": "xoutput.xm11", "float_pmos_p": "xinput.xm29",
             "float_nmos_p": "xinput.xm30", "float_pmos_n": "xinput.xm31", "float_nmos_n": "xinput.xm32"}
    assert paths == {role: ["xdut.xcore." + device] for role, device in named.items()}
    assert sizes(groups) == pytest.approx(SIZES)


def test_extracted_fingers_either_way_round_sum_to_the_schematic_sizes():
    groups = op.class_ab_groups(class_ab("robia_flat"))
    assert sizes(groups) == pytest.approx(SIZES)
    assert sorted(path for path, _, _ in groups["output_pmos_p"]) == ["xdut.xcore.x2", "xdut.xcore.x3"]
    assert sorted(path for path, _, _ in groups["output_nmos_p"]) == ["xdut.xcore.x5", "xdut.xcore.x6"]


def test_missing_floating_device_fails():
    subckts = class_ab()
    ports, instances = subckts["input_part"]
    subckts["input_part"] = (ports, [instance for instance in instances if instance[0] != "xm30"])
    with pytest.raises(op.MeasureError, match="float_nmos_p"):
        op.class_ab_groups(subckts)


def test_stack_diode_with_two_nets_below_fails():
    subckts = class_ab()
    ports, instances = subckts["output_part"]
    extra = ("xm99", ["out_pbias", "out_pbias", "other", "vdd"], "sky130_fd_pr__pfet_01v8_lvt",
             {"w": "1", "l": "0.35"})
    subckts["output_part"] = (ports, instances + [extra])
    with pytest.raises(op.MeasureError, match="not one"):
        op.class_ab_groups(subckts)


# currents

def test_currents_are_summed_magnitudes_over_the_fingers():
    groups = {"output_pmos_p": [("a.x2", "sky130_fd_pr__pfet_01v8_lvt", 14.4), ("a.x3", "sky130_fd_pr__pfet_01v8_lvt", 28.8)]}
    log = "\n".join(["@m.a.x2.msky130_fd_pr__pfet_01v8_lvt[id] = -3.500000e-05",
                     "@m.a.x3.msky130_fd_pr__pfet_01v8_lvt[id] = 7.000000e-05"])
    current, size = op.parse_currents(log, groups)["output_pmos_p"]
    assert current == pytest.approx(1.05e-4)
    assert size == pytest.approx(43.2)


def test_missing_current_fails():
    groups = {"stack_pmos": [("a.x9", "sky130_fd_pr__pfet_01v8_lvt", 7.2)]}
    with pytest.raises(op.MeasureError, match="a.x9"):
        op.parse_currents("@m.a.x9.msky130_fd_pr__pfet_01v8_lvt[vds] = 0.4\n", groups)


def test_garbled_current_fails():
    groups = {"stack_pmos": [("a.x9", "sky130_fd_pr__pfet_01v8_lvt", 7.2)]}
    with pytest.raises(op.MeasureError):
        op.parse_currents("@m.a.x9.msky130_fd_pr__pfet_01v8_lvt[id] = 2.1e-0.5\n", groups)


# design values

def stage(pmos_p=1.0, pmos_n=1.0, nmos_p=1.0, nmos_n=1.0, float_p=1.0, float_n=1.0):
    """Currents whose ratios to the design values are the arguments, stack currents 20 uA and 25 uA."""
    stack_p, stack_n = 20e-6, 25e-6
    return {
        "stack_pmos": (stack_p, 7.2), "stack_upper_pmos": (stack_p, 80.0),
        "stack_nmos": (stack_n, 8.0), "stack_upper_nmos": (stack_n, 32.0),
        "output_pmos_p": (pmos_p * stack_p * 6, 43.2), "output_pmos_n": (pmos_n * stack_p * 6, 43.2),
        "output_nmos_p": (nmos_p * stack_n * 6, 48.0), "output_nmos_n": (nmos_n * stack_n * 6, 48.0),
        "float_pmos_p": (float_p * stack_p * 1.25, 100.0), "float_pmos_n": (float_p * stack_p * 1.25, 100.0),
        "float_nmos_p": (float_n * stack_n * 1.25, 40.0), "float_nmos_n": (float_n * stack_n * 1.25, 40.0),
    }


def test_design_value_is_the_stack_current_times_the_size_ratio():
    figures = op.quiescent(stage(pmos_p=1.0, pmos_n=0.9, float_n=1.2))
    assert figures["iq_outp_ua"] == pytest.approx(120.0)
    assert figures["iq_outn_ua"] == pytest.approx(108.0)
    assert figures["iq_design_outp_ua"] == pytest.approx(120.0)
    assert figures["iq_out_ua"] == pytest.approx(228.0)
    assert figures["iq_design_ua"] == pytest.approx(240.0)
    assert figures["output_pmos_ratio_outp"] == pytest.approx(1.0)
    assert figures["output_pmos_ratio_outn"] == pytest.approx(0.9)
    assert figures["output_nmos_ratio_outp"] == pytest.approx(1.0)
    assert figures["float_pmos_ratio_outp"] == pytest.approx(1.0)
    assert figures["float_nmos_ratio_outn"] == pytest.approx(1.2)
    assert figures["iq_ratio"] == pytest.approx(0.9)


@pytest.mark.parametrize("ratios, worst", [
    ({"pmos_p": 0.8, "nmos_n": 1.15}, 0.8),
    ({"pmos_p": 1.15, "nmos_n": 0.8}, 0.8),
    ({"pmos_n": 1.25, "nmos_p": 0.9}, 1.25),
    ({"pmos_n": 0.9, "nmos_p": 1.25}, 1.25),
])
def test_ratio_farthest_from_one_is_picked_in_either_order(ratios, worst):
    assert op.quiescent(stage(**ratios))["iq_ratio"] == pytest.approx(worst)


def test_floating_ratios_do_not_set_the_stage_ratio():
    assert op.quiescent(stage(float_p=0.5, float_n=2.0))["iq_ratio"] == pytest.approx(1.0)


def test_stack_without_current_fails():
    currents = stage()
    currents["stack_nmos"] = (0.0, 8.0)
    with pytest.raises(op.MeasureError, match="stack_nmos"):
        op.quiescent(currents)


def test_missing_role_fails():
    currents = stage()
    del currents["stack_upper_pmos"]
    with pytest.raises(op.MeasureError, match="stack_upper_pmos"):
        op.quiescent(currents)


# the deck

def test_deck_prints_the_currents_and_sets_a_trimmed_code_after_the_fixture(tmp_path):
    groups = op.class_ab_groups(class_ab())
    devices = [("xdut.xcore.xoutput.xm3", "sky130_fd_pr__pfet_01v8_lvt")]
    deck = op.write_deck(tmp_path, devices, groups, "h.spice", "n.spice", 0.125, [], code=7).read_text()
    lines = deck.splitlines()
    fixture = next(index for index, line in enumerate(lines) if line.endswith("bench/fixture.spice"))
    assert lines.index(".param bias_code=7") > fixture
    assert "print @m.xdut.xcore.xinput.xm29.msky130_fd_pr__pfet_01v8_lvt[id]" in lines
    assert "print @m.xdut.xcore.xoutput.xm11.msky130_fd_pr__nfet_01v8_lvt[id]" in lines

    untrimmed = op.write_deck(tmp_path, devices, groups, "h.spice", "n.spice", 0.0, []).read_text()
    assert "bias_code" not in untrimmed


def test_report_prints_every_figure_as_name_equals_number(capsys):
    margins = [(0.1312, "xdut.xcore.x4"), (0.0965, "xdut.xref.x7")]
    op.report(margins, op.quiescent(stage(pmos_n=0.75)))
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["margin_mv = 96.5", "worst device: xdut.xref.x7"]
    assert "iq_ratio = 0.75" in lines
    assert "iq_out_ua = 210" in lines
