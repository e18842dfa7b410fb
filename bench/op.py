#!/usr/bin/env python3
"""Least saturation margin of the devices that carry the amplifier core's currents, held on, and the
output stage's quiescent current against the class-AB stacks that set it."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from netlist import NetlistError, levels_needed as netlist_levels, mos_devices, mos_size, parse_subckts  # noqa: E402

ROOT = pathlib.Path.cwd()
LEVELS = ("spice/robia_core.spice", "spice/robia.spice")
CONTROL = ("off", "on", "hold", "hold_b")
CORE_LINES = ("in_nbias", "in_pbias", "in_ptail", "out_nbias", "out_pbias", "cm_nbias")
VALUE = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")
HALVES = ("p", "n")


class MeasureError(RuntimeError):
    pass


def logic_nets(devices, control, vdd, vss):
    """The control lines and every inverter output that they drive, directly or down a chain.

    An extracted device may have drain and source either way round, so the rail may be on either side.
    """
    def outputs(kind, rail):
        found = set()
        for _, model, nets in devices:
            if kind in model and nets["g"] in logic and rail in (nets["s"], nets["d"]):
                found.add(nets["d"] if nets["s"] == rail else nets["s"])
        return found

    logic = set(control)
    while True:
        grown = logic | (outputs("pfet", vdd) & outputs("nfet", vss))
        if grown == logic:
            return logic
        logic = grown


def stack_devices(subckts):
    """Core devices that conduct in a stack, and the reference devices that feed the core's lines.

    Switches, gates driven by the control lines and shorted dummies are left out.
    """
    devices = mos_devices(subckts, "robia", "xdut")
    logic = logic_nets(devices, {"xdut." + net for net in CONTROL}, "xdut.vdd", "xdut.vss")
    lines = {"xdut." + net for net in CORE_LINES}
    chosen = [(path, model) for path, model, nets in devices
              if nets["g"] not in logic and nets["d"] != nets["s"]
              and (path.startswith("xdut.xcore.") or (path.startswith("xdut.xref.") and nets["d"] in lines))]
    if not any(path.startswith("xdut.xcore.") for path, _ in chosen):
        raise MeasureError("no core device found below xdut.xcore")
    return chosen


def class_ab_groups(subckts):
    """The output devices of both halves, their class-AB stacks and floating pairs, by connection.

    An extraction splits a device into fingers and renumbers them, so each role is the group of
    instances with its gate and one channel net, as (path, model, W/L times m).
    """
    core, top = "xdut.xcore.", "xdut."
    devices = [device for device in mos_devices(subckts, "robia", "xdut", parameters=True)
               if device[0].startswith(core)]

    def group(kind, gate, channel):
        return [(path, model, mos_size(values)) for path, model, nets, values in devices
                if kind in model and nets["g"] == gate and channel in (nets["d"], nets["s"])]

    def diode_below(kind, line):
        """The diode under the diode on a line, and the net between them."""
        upper = [nets for _, model, nets, _ in devices
                 if kind in model and nets["g"] == line and line in (nets["d"], nets["s"])]
        between = {nets["s"] if nets["d"] == line else nets["d"] for nets in upper}
        if len(between) != 1:
            raise MeasureError("the %s diode on %s has %d nets below it, not one" % (kind, line, len(between)))
        middle = between.pop()
        return group(kind, line, line), group(kind, middle, middle)

    groups = {}
    groups["stack_upper_pmos"], groups["stack_pmos"] = diode_below("pfet", top + "out_pbias")
    groups["stack_upper_nmos"], groups["stack_nmos"] = diode_below("nfet", top + "out_nbias")
    for half in HALVES:
        groups["output_pmos_" + half] = group("pfet", core + "pgate_" + half, top + "out" + half)
        groups["output_nmos_" + half] = group("nfet", core + "ngate_" + half, top + "out" + half)
        groups["float_pmos_" + half] = group("pfet", top + "out_pbias", core + "pgate_" + half)
        groups["float_nmos_" + half] = group("nfet", top + "out_nbias", core + "pgate_" + half)
    empty = sorted(role for role, members in groups.items() if not members)
    if empty:
        raise MeasureError("no device found for %s" % ", ".join(empty))
    return groups


# each output device against its stack device, each floating device against its replica
DESIGN = {"output_pmos": "stack_pmos", "output_nmos": "stack_nmos",
          "float_pmos": "stack_upper_pmos", "float_nmos": "stack_upper_nmos"}


def device_vector(path, model, quantity):
    return "@m.%s.m%s[%s]" % (path, model, quantity)


def levels_needed(netlist_text):
    return netlist_levels(netlist_text, LEVELS, ROOT)


def write_deck(directory, devices, groups, header, netlist, shift, levels, code=None):
    includes = "\n".join(".include %s" % (ROOT / level) for level in levels)
    prints = "\n".join("print %s %s" % (device_vector(p, m, "vds"), device_vector(p, m, "vdsat"))
                       for p, m in devices)
    currents = sorted({(p, m) for members in groups.values() for p, m, _ in members})
    prints += "\n" + "\n".join("print %s" % device_vector(p, m, "id") for p, m in currents)
    # the bias code of a trimmed part, set after the fixture's default like the common mode
    coded = "" if code is None else "\n.param bias_code=%d" % code
    deck = f"""robia op: saturation margin held on
.include {header}
.include {netlist}
{includes}
.include {ROOT / 'bench/fixture.spice'}
* KLU: with ngspice's default solver the transient fallback failed its time step at ff, -40 C
.option reltol=1e-4 klu

* the input common mode of this run, set after the fixture's defaults so that no reset is needed
.param vin_shift={shift}
.param vcm={{vdd/2+vin_shift}}{coded}

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia

vpd pd_src 0 0
rpd pd_src pd 50
vinp inp_src 0 {{vcm}}
vinn inn_src 0 {{vcm}}
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
op
print v(xdut.hold) v(vdd) v(inp) v(inn)
{prints}
.endc
.end
"""
    path = directory / "op.sp"
    path.write_text(deck)
    return path


def printed(log, names):
    """The scalar node voltages that the deck printed, by name; fails unless each was printed."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(v\([\w.]+\))\s*=\s*(\S+)\s*$", line.lower())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError("unreadable value in %r" % line)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("%s was not printed" % " or ".join(missing))
    return values


def parse_hold(log):
    """Fails unless hold has fallen at the operating point, which only then is the held-on state."""
    values = printed(log, ("v(xdut.hold)", "v(vdd)"))
    if values["v(xdut.hold)"] > values["v(vdd)"] / 2:
        raise MeasureError("hold is still high at the operating point (%.3f V)" % values["v(xdut.hold)"])
    return values["v(xdut.hold)"]


def parse_inputs(log, shift, tolerance=5e-3):
    """Fails unless both inputs sit at half the supply plus the run's shift, as the deck asked."""
    values = printed(log, ("v(vdd)", "v(inp)", "v(inn)"))
    wanted = values["v(vdd)"] / 2 + shift
    for pin in ("v(inp)", "v(inn)"):
        if abs(values[pin] - wanted) > tolerance:
            raise MeasureError("%s is %.4f V, not the %.4f V of the run's input common mode" % (pin, values[pin], wanted))
    return wanted


def vector_values(log):
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError("unreadable value in %r" % line)
    return values


def parse_values(log, devices):
    values = vector_values(log)
    margins = []
    for path, model in devices:
        try:
            vds = values[device_vector(path, model, "vds")]
            vdsat = values[device_vector(path, model, "vdsat")]
        except KeyError:
            raise MeasureError("no operating point printed for %s" % path)
        margins.append((abs(vds) - abs(vdsat), path))
    return margins


def parse_currents(log, groups):
    """Each role's current, summed over its instances, and its summed W/L, as {role: (amperes, size)}."""
    values = vector_values(log)
    found = {}
    for role, members in groups.items():
        current = 0.0
        for path, model, _ in members:
            try:
                current += abs(values[device_vector(path, model, "id")])
            except KeyError:
                raise MeasureError("no drain current printed for %s" % path)
        found[role] = (current, sum(size for _, _, size in members))
    return found


def quiescent(currents):
    """The output stage's current against its design value, as figures.

    A device's design value is the current of its stack or replica device times their W/L ratio.
    iq_ratio is the output device ratio farthest from 1, over both halves and both types.
    """
    missing = sorted({*DESIGN.values(), *("%s_%s" % (kind, half) for kind in DESIGN for half in HALVES)} - set(currents))
    if missing:
        raise MeasureError("no current for %s" % ", ".join(missing))

    def with_design(role):
        current, size = currents[role]
        reference = DESIGN[role.rsplit("_", 1)[0]]
        reference_current, reference_size = currents[reference]
        if reference_current <= 0:
            raise MeasureError("%s carries no current" % reference)
        return current, reference_current * size / reference_size

    figures = {}
    for half in HALVES:
        current, design = with_design("output_pmos_" + half)
        figures["iq_out%s_ua" % half] = current * 1e6
        figures["iq_design_out%s_ua" % half] = design * 1e6
        for kind in ("output_pmos", "output_nmos", "float_pmos", "float_nmos"):
            current, design = with_design("%s_%s" % (kind, half))
            figures["%s_ratio_out%s" % (kind, half)] = current / design
    figures["iq_out_ua"] = sum(figures["iq_out%s_ua" % half] for half in HALVES)
    figures["iq_design_ua"] = sum(figures["iq_design_out%s_ua" % half] for half in HALVES)
    ratios = [figures["%s_ratio_out%s" % (kind, half)] for half in HALVES for kind in ("output_pmos", "output_nmos")]
    figures["iq_ratio"] = max(ratios, key=lambda value: abs(value - 1))
    return figures


def measure(directory, header, netlist, shift, code=None):
    """Runs the operating point; the margins as (volts, device path) and the quiescent figures."""
    text = pathlib.Path(netlist).read_text()
    levels = levels_needed(text)
    for level in levels:
        text += "\n" + (ROOT / level).read_text()
    try:
        subckts = parse_subckts(text)
        devices = stack_devices(subckts)
        groups = class_ab_groups(subckts)
    except NetlistError as error:
        raise MeasureError(str(error))

    deck = write_deck(directory, devices, groups, header, netlist, shift, levels, code)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    (directory / "op.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise MeasureError("ngspice failed, see %s" % (directory / "op.log"))

    parse_hold(run.stdout)
    parse_inputs(run.stdout, shift)
    margins = with_nets(parse_values(run.stdout, devices), subckts)
    return margins, quiescent(parse_currents(run.stdout, groups))


def with_nets(margins, subckts):
    """Each device path with its drain, gate and source nets, which name an extracted device."""
    nets = {path: terminals for path, _, terminals in mos_devices(subckts, "robia", "xdut")}

    def short(net):
        return net[len("xdut."):] if net.startswith("xdut.") else net

    return [(margin, "%s (d %s, g %s, s %s)" % (path, *(short(nets[path][pin]) for pin in "dgs")))
            for margin, path in margins]


def report(margins, figures):
    worst, where = min(margins)
    print("margin_mv = %.1f" % (worst * 1e3))
    print("worst device: %s" % where)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit("op: %s is not set" % error)
    shift = float(os.environ.get("SIGNOFF_VIN_SHIFT", "0"))
    code = os.environ.get("SIGNOFF_BIAS_CODE")
    if code is not None:
        try:
            code = int(float(code))
        except ValueError:
            sys.exit("op: bias code %r is not a number" % code)

    try:
        margins, figures = measure(directory, header, netlist, shift, code)
    except MeasureError as error:
        sys.exit("op: %s" % error)
    report(margins, figures)


if __name__ == "__main__":
    main()
