#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402
from netlist import levels_needed  # noqa: E402

LEVELS = ("spice/robia_core.spice", "spice/robia.spice")
PINS = ("vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0 "
        "os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon")
OSDI = "build/model/robia.osdi"

# power-up run: pd falls at 100 ns and the part is held on for 250 ns
PD_FALL, POWER_STOP = 100e-9, 350e-9
# held-on run: each stretch ends at the time given, and its last 10 ns are its settled value. It
# starts at the settle bench's input, where the open-loop response is taken.
STEPS = {"start": 50e-9, "low": 150e-9, "high": 300e-9, "coded": 400e-9, "over": 500e-9, "under": 600e-9,
         "window": 10e-9}
STEP_VID, OVERDRIVE = 0.25, 1.2
OS_CODE = 63

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)\s")
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)

# measures of the settle deck that may find no crossing, as the settle bench lists them
MAY_FAIL = {"last", "lastc", "entry", "tzero", "tturn", "errext", "larrive_in_nbias", "larrive_in_pbias"}
SETTLE = ("diff_ns", "cm_ns", "ring_ratio", "cm_error_mv", "vod_hold_mv", "line_share")

# the order in which the model's parameters are written and printed
PARAMETERS = ("rin", "rf", "cin", "a0", "fu", "fz", "fp2", "qp2", "sr", "vos", "os_step", "swing_low",
              "swing_high", "fcm", "cm_offset", "t_hold", "t_fall", "t_start", "t_bias",
              "idd_on", "idd_off", "imon")


def spiceinit(folder, root):
    """Start-up file of every run here: one thread, the kit's compatibility mode and the model."""
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
        f"osdi '{root / OSDI}'",
    ]) + "\n")


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck.name}")
    for line in log.splitlines():
        text = line.strip()
        failed = FAILED_MEASURE.match(text)
        if failed:
            if failed.group(1) not in MAY_FAIL:
                raise ModelError(f"{deck.name}: measure {failed.group(1)} failed")
        elif (text.startswith("Error") and "RHS" not in text) or ABORTED.search(text):
            raise ModelError(f"{deck.name}: {text}")
    return log


def figures(log, wanted, source):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ModelError(f"{source} printed {match.group(1)} as {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return found


# inputs at the common mode through the source resistance
HELD_INPUTS = ["vinp inp_src 0 {vcm}", "vinn inn_src 0 {vcm}", "rinp inp_src inp 50", "rinn inn_src inn 50"]

# one scale column, vector names, and digits enough for the fits
WRDATA_FORMAT = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


class Decks:
    def __init__(self, root, header, netlist):
        self.root = root
        self.header = header
        self.netlist = netlist
        self.levels = levels_needed(Path(netlist).read_text(), LEVELS, root)
        self.params = [line for line in Path(header).read_text().splitlines()
                       if line.lower().startswith((".param", ".temp"))]

    def transistors(self, title):
        """Title, the corner, the cells, the levels above them and the fixture.

        The header's parameters are set again after the fixture, whose own defaults would win.
        """
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                *[f'.include "{self.root / level}"' for level in self.levels],
                f'.include "{self.root / "bench/fixture.spice"}"', *self.params]

    def power_up(self):
        return "\n".join(self.transistors("robia model: robia_ref from pd to hold release, with its loads") + [
            ".option klu",
            f"xdut {PINS} robia",
            f"vpd pd_src 0 pwl(0 {{vdd}} {PD_FALL} {{vdd}} {PD_FALL + 0.5e-9} 0)",
            "rpd pd_src pd 50",
            *HELD_INPUTS,
            ".control",
            "save v(pd) v(xdut.hold) i(vsupply) i(vmon) "
            + " ".join(f"v(xdut.{line})" for line in model_fit.CORE_LINES),
            "option trtol=0.25 method=gear",
            f"tran 0.1n {POWER_STOP} 0 2n",
            *WRDATA_FORMAT,
            "wrdata model_power.txt v(pd) v(xdut.hold) i(vsupply) i(vmon) "
            + " ".join(f"v(xdut.{line})" for line in model_fit.CORE_LINES),
            ".endc",
            ".end",
        ]) + "\n"

    def core(self):
        """Open-loop response of the core in its feedback network at the settle bench's input, then held-on steps."""
        return "\n".join(self.transistors("robia model: open-loop response and held-on steps of robia_core, "
                                          "biased by robia_ref") + [
            "* the default reltol loses dynamic gmin stepping at -40 C",
            ".option reltol=1e-4",
            f"xdut {STEP_PINS} robia",
            "vpd pd_src 0 0",
            "rpd pd_src pd 50",
            *held_stimulus(),
            ".control",
            *WRDATA_FORMAT,
            "save v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.vg_p) v(xdut.vg_n) i(vinp) i(vinn)",
            "ac dec 40 1k 1g",
            "wrdata model_open.txt v(outp) v(outn) v(inp) v(inn) v(xdut.vg_p) v(xdut.vg_n) i(vinp) i(vinn)",
            "option trtol=0.25 method=gear",
            f"tran 0.1n {STEPS['under']:.6g} 0 1n",
            "wrdata model_steps.txt v(outp) v(outn) v(inp) v(inn) v(vdd)",
            ".endc",
            ".end",
        ]) + "\n"

    def common_mode(self):
        """Common-mode loop gain by double injection at the outputs, as the stab bench opens it."""
        return "\n".join(self.transistors("robia model: common-mode loop of robia_core, biased by robia_ref") + [
            ".option reltol=1e-4",
            "xref vdd 0 pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0 ibias_mon off on hold hold_b",
            "+ in_nbias in_pbias in_ptail out_nbias out_pbias cm_nbias os_nbias robia_ref",
            "xcore vdd 0 vg_p vg_n drive_p drive_n fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias",
            "+ cm_nbias off on hold hold_b outp outn robia_core",
            "xosdac vdd 0 os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 os_nbias off on",
            "+ fold_p fold_n robia_osdac",
            "xgain 0 inp inn vg_p vg_n outp outn robia_gain",
            "cw_vg_p vg_p 0 15f",
            "cw_vg_n vg_n 0 15f",
            "cw_outp outp 0 25f",
            "cw_outn outn 0 25f",
            "vinj_p outp drive_p dc 0 ac 0",
            "vinj_n outn drive_n dc 0 ac 0",
            "iinj_p 0 outp dc 0 ac 0",
            "iinj_n 0 outn dc 0 ac 0",
            "vpd pd_src 0 0",
            "rpd pd_src pd 50",
            *HELD_INPUTS,
            ".control",
            *WRDATA_FORMAT,
            "save v(outp) v(outn) v(drive_p) v(drive_n) i(vinj_p) i(vinj_n)",
            "alter @vinj_p[acmag] = 0.5",
            "alter @vinj_n[acmag] = 0.5",
            "ac dec 40 10k 1g",
            "wrdata model_cm_voltage.txt v(outp) v(outn) v(drive_p) v(drive_n)",
            "alter @vinj_p[acmag] = 0",
            "alter @vinj_n[acmag] = 0",
            "alter @iinj_p[acmag] = 0.5",
            "alter @iinj_n[acmag] = 0.5",
            "ac dec 40 10k 1g",
            "wrdata model_cm_current.txt i(vinj_p) i(vinj_n)",
            ".endc",
            ".end",
        ]) + "\n"

    def settle(self, model=None):
        """The settle deck on the transistors, or with the model's wrapper in place of the cells."""
        lines = (self.root / "bench/settle.sp").read_text().splitlines()
        if model is None:
            out = self.transistors(lines[0])
        else:
            out = [lines[0] + " (Verilog-A model)", f'.include "{model}"',
                   f'.include "{self.root / "bench/fixture.spice"}"', *self.params]
        for line in lines[1:]:
            match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
            if not match:
                out.append(line)
            elif match.group(1) == "bench/settle.control":
                out.append(f'.include "{self.root / match.group(1)}"')
            elif match.group(1) not in LEVELS + ("bench/fixture.spice",):
                raise ModelError(f"settle.sp includes {match.group(1)}, which this bench does not place")
        return "\n".join(out) + "\n"


# the offset pins of the held-on run, driven from the run's own sources
STEP_PINS = PINS.replace("os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0",
                         "os_step6 os_step5 os_step4 os_step3 os_step2 os_step1 os_step0")


def held_stimulus():
    """Sources of the held-on run: inputs stepped through the STEPS stretches, offset code set after high.

    The ac sources in series carry the input current for the feedback network's resistors. The offset
    pins are driven from sources of their own, so that the code can change within the run; the
    fixture's offset sources are left on open pins.
    """
    edge = 1e-9
    levels = [STEP_VID, -STEP_VID, STEP_VID, STEP_VID, OVERDRIVE, -OVERDRIVE]
    ends = [STEPS[name] for name in ("start", "low", "high", "coded", "over")]
    points = [(0.0, levels[0])]
    for end, before, after in zip(ends, levels, levels[1:]):
        points += [(end, before), (end + edge, after)]

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:.6g} {{vcm{sign * v / 2:+g}}}" for t, v in points) + ")"

    lines = ["vinp inp_src inp_ac dc 0 ac 0.5", "vinn inn_src inn_ac dc 0 ac -0.5",
             f"vstep_p inp_ac 0 {pwl(1)}", f"vstep_n inn_ac 0 {pwl(-1)}",
             "rinp inp_src inp 50", "rinn inn_src inn 50"]
    coded = STEPS["high"]
    for bit in range(7):
        high = "{vdd}" if (OS_CODE >> bit) & 1 and bit < 6 else "0"
        lines += [f"vos{bit} os_src{bit} 0 pwl(0 0 {coded:.6g} 0 {coded + edge:.6g} {high})",
                  f"ros{bit} os_src{bit} os_step{bit} 1k"]
    return lines


def wrapper(parameters):
    """The model in the macro's subcircuit, hold and its bias state brought out on the core's line names."""
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    lines = [
        "* robia as its Verilog-A model (model/robia.va), parameters from the block simulations",
        ".subckt robia vdd vss inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0",
        "+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon",
        "nrobia vdd vss inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0",
        "+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon hold bias robia_va",
        f"+ {values}",
        "* one bias state stands for every core line",
    ]
    lines += [f"vline_{line} {line} bias 0" for line in model_fit.CORE_LINES]
    lines += [".model robia_va robia", ".ends"]
    return "\n".join(lines) + "\n"


def settle_error(model_ns, transistor_ns):
    """Model against transistors in percent of the transistors' settling time."""
    if not transistor_ns > 0:
        raise ModelError(f"the transistors' settling time reads {transistor_ns} ns")
    return 100 * (model_ns - transistor_ns) / transistor_ns


def extract(folder, decks):
    """Model parameters from the block simulations of this corner."""
    parameters = {}

    run(folder, "model_power", decks.power_up())
    power = model_fit.power_up(model_fit.read_table(folder / "model_power.txt"), PD_FALL, POWER_STOP)
    parameters["t_start"], parameters["t_bias"] = model_fit.bias_rise(power["line_half"], power["line_most"])
    for name in ("t_hold", "t_fall", "idd_on", "idd_off", "imon"):
        parameters[name] = power[name]

    run(folder, "model_core", decks.core())
    loop = model_fit.loop_parameters(model_fit.read_table(folder / "model_open.txt"))
    parameters.update({name: loop[name] for name in ("rin", "rf", "cin", "a0", "fu", "fz", "fp2", "qp2")})
    beta = loop["rin"] / (loop["rin"] + loop["rf"])
    parameters.update(model_fit.held_steps(model_fit.read_table(folder / "model_steps.txt"), STEPS,
                                           loop["a0"], beta, OS_CODE))

    run(folder, "model_cm", decks.common_mode())
    frequency, loop_cm = model_fit.middlebrook(model_fit.read_table(folder / "model_cm_voltage.txt"),
                                               model_fit.read_table(folder / "model_cm_current.txt"))
    parameters["fcm"] = model_fit.unity_crossing(frequency, loop_cm)
    return parameters, {"crossover": loop["crossover"],
                        "pm_cm": model_fit.phase_margin(frequency, loop_cm, parameters["fcm"])}


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not (root / OSDI).is_file():
        raise ModelError(f"{OSDI} is not built (make sim)")

    spiceinit(folder, root)
    decks = Decks(root, header, netlist)
    parameters, extra = extract(folder, decks)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    (folder / "model_wrapper.spice").write_text(wrapper(parameters))

    model = figures(run(folder, "settle_model", decks.settle(folder / "model_wrapper.spice")), SETTLE,
                    "the model's settle run")
    transistors = figures(run(folder, "settle_transistors", decks.settle()), SETTLE,
                          "the transistors' settle run")

    error = settle_error(model["diff_ns"], transistors["diff_ns"])
    print(f"settle_error_pct = {error:.4f}")
    print(f"diff_ns_model = {model['diff_ns']:.4f}")
    print(f"diff_ns_transistors = {transistors['diff_ns']:.4f}")
    print(f"cm_ns_model = {model['cm_ns']:.4f}")
    print(f"cm_ns_transistors = {transistors['cm_ns']:.4f}")
    print(f"loop_crossover_mhz = {extra['crossover'] / 1e6:.4f}")
    print(f"pm_cm_deg = {extra['pm_cm']:.3f}")
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
