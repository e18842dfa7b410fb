#!/usr/bin/env python3
"""Least saturation margin of the devices that carry the amplifier core's currents, held on."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from netlist import levels_needed as netlist_levels, mos_devices, parse_subckts  # noqa: E402

ROOT = pathlib.Path.cwd()
LEVELS = ("spice/robia_core.spice", "spice/robia.spice")
CONTROL = ("off", "on", "hold", "hold_b")
CORE_LINES = ("in_nbias", "in_pbias", "in_ptail", "out_nbias", "out_pbias", "cm_nbias")
VALUE = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")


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


def device_vector(path, model, quantity):
    return "@m.%s.m%s[%s]" % (path, model, quantity)


def levels_needed(netlist_text):
    return netlist_levels(netlist_text, LEVELS, ROOT)


def write_deck(directory, devices, header, netlist, shift, levels):
    includes = "\n".join(".include %s" % (ROOT / level) for level in levels)
    prints = "\n".join("print %s %s" % (device_vector(p, m, "vds"), device_vector(p, m, "vdsat"))
                       for p, m in devices)
    deck = f"""robia op: saturation margin held on
.include {header}
.include {netlist}
{includes}
.include {ROOT / 'bench/fixture.spice'}
.option reltol=1e-4

* the input common mode of this run, set after the fixture's defaults so that no reset is needed
.param vin_shift={shift}
.param vcm={{vdd/2+vin_shift}}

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


def parse_values(log, devices):
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError("unreadable value in %r" % line)
    margins = []
    for path, model in devices:
        try:
            vds = values[device_vector(path, model, "vds")]
            vdsat = values[device_vector(path, model, "vdsat")]
        except KeyError:
            raise MeasureError("no operating point printed for %s" % path)
        margins.append((abs(vds) - abs(vdsat), path))
    return margins


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit("op: %s is not set" % error)
    shift = float(os.environ.get("SIGNOFF_VIN_SHIFT", "0"))

    text = pathlib.Path(netlist).read_text()
    levels = levels_needed(text)
    for level in levels:
        text += "\n" + (ROOT / level).read_text()
    devices = stack_devices(parse_subckts(text))

    deck = write_deck(directory, devices, header, netlist, shift, levels)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    (directory / "op.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stderr.lower():
        sys.exit("op: ngspice failed, see %s" % (directory / "op.log"))

    try:
        parse_hold(run.stdout)
        parse_inputs(run.stdout, shift)
        margins = parse_values(run.stdout, devices)
    except MeasureError as error:
        sys.exit("op: %s" % error)
    worst, where = min(margins)
    print("margin_mv = %.1f" % (worst * 1e3))
    print("worst device: %s" % where)


if __name__ == "__main__":
    main()
