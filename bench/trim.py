#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

try:
    import robia_trim
except ImportError:
    # a plain clone runs the procedure from its source tree
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim" / "src"))
    import robia_trim

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import levels_needed  # noqa: E402

LEVELS = ("spice/robia_core.spice", "spice/robia.spice")
COLD, HOT = -40.0, 125.0
GAIN_STEP = 20e-3
BIAS_PROBES = (0, 16, 31)
OFFSET_PROBES = (-32, 0, 32)
GAIN_CODE = 0
PASSES = 8

# pd is released at 5 ns, so the part starts from its clamped state like every pulse
BIAS_STOP_NS, BIAS_WINDOW_NS = 80, 30
# steps of up to 2 ns (bias) and 5 ns (offset): the figures are averages over settled windows, and
# the trim at tt moved by 0.003% (doc/failures.rst, thd and trim bench steps)
SIGNAL_STOP_NS, SIGNAL_WINDOW_NS = 300, 50

FAILURE = re.compile(r"error|failed|no such|too small|aborted|singular|cannot|can't", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)


def reported_failures(output):
    """Lines that report a failure, leaving out a stepping method that a later method recovered."""
    failures = []
    for index, line in enumerate(output):
        if not FAILURE.search(line):
            continue
        if STEPPING_FAILED.search(line) and any(STEPPING_DONE.search(later) for later in output[index + 1:]):
            continue
        failures.append(line)
    return failures


class SimulationError(RuntimeError):
    pass


def write_deck(path, root, header, netlist):
    pins = ("vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0 "
            "os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon")
    lines = [
        "robia trim: one mismatch sample, codes picked by the production-trim procedure",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{root / level}"' for level in levels_needed(Path(netlist).read_text(), LEVELS, root)],
        # KLU solver, about 10% faster with the same figures (doc/failures.rst, bench runs); one thread
        # set here, because this ngspice runs without the start-up file in which signoff sets it
        ".option reltol=1e-4 klu num_threads=1",
        "",
        f"xdut {pins} robia",
        "vsupply vdd 0 {vdd}",
        "vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)",
        "rpd pd_src pd 50",
        "",
        "* inputs shorted at mid-supply through the source resistance",
        "vinp inp_src 0 {vdd/2}",
        "vinn inn_src 0 {vdd/2}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "",
        "* trim pins as logic levels through 1 kohm",
    ]
    for bit in range(5):
        lines += [f"vbt{bit} bt{bit} 0 0", f"rbt{bit} bt{bit} bias_trim{bit} 1k"]
    for bit in range(7):
        lines += [f"vot{bit} ot{bit} 0 0", f"rot{bit} ot{bit} os_trim{bit} 1k"]
    lines += [
        "",
        "* tester holds ibias_mon at mid-supply",
        "vmon mon 0 {vdd/2}",
        "rmon mon ibias_mon 100",
        "",
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


class Simulator:
    def __init__(self, deck, log):
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-n", "-p", str(deck)], cwd=deck.parent, env=environment, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = log
        self.count = 0

    def command(self, *lines):
        self.count += 1
        marker = f"@@done{self.count}"
        for line in lines + (f"echo {marker}",):
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice exited during: {'; '.join(lines)}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line.rstrip())

        failures = reported_failures(output)
        if failures:
            raise SimulationError(f"ngspice reported: {failures[0].strip()}")
        return output

    def measure(self, analysis, names):
        steps = [analysis]
        for name, (expression, start, stop) in names.items():
            steps += [f"let {name}_wave = {expression}",
                      f"meas tran {name} avg {name}_wave from={start}n to={stop}n"]
        output = self.command(*steps)
        values = {}
        for name in names:
            found = [line for line in output if re.match(rf"^{name}\s*=", line)]
            if not found:
                raise SimulationError(f"measure {name} gave no value")
            values[name] = float(found[-1].split("=")[1].split()[0])
        self.command("destroy all")
        return values

    def close(self):
        if self.process.poll() is not None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()


class Part:
    def __init__(self, simulator, vdd):
        self.simulator = simulator
        self.vdd = vdd

    def set_bias(self, code):
        levels = robia_trim.bias_bits(code)
        self.simulator.command(*[f"alter vbt{4 - index} dc={self.vdd * level}" for index, level in enumerate(levels)])

    def set_offset(self, value):
        levels = robia_trim.offset_bits(value)
        self.simulator.command(*[f"alter vot{6 - index} dc={self.vdd * level}" for index, level in enumerate(levels)])

    def set_input(self, vid):
        self.simulator.command(f"alter vinp dc={self.vdd / 2 + vid / 2}", f"alter vinn dc={self.vdd / 2 - vid / 2}")

    def set_temp(self, temp):
        self.simulator.command(f"option temp={temp}")

    def bias_current(self, code):
        self.set_bias(code)
        start = BIAS_STOP_NS - BIAS_WINDOW_NS
        values = self.simulator.measure(f"tran 0.1n {BIAS_STOP_NS}n 0 2n",
                                      {"imon": ("i(vmon)", start, BIAS_STOP_NS)})
        # the pin sinks the monitor current, which leaves vmon at its positive node
        return -values["imon"]

    def output(self):
        start = SIGNAL_STOP_NS - SIGNAL_WINDOW_NS
        values = self.simulator.measure(f"tran 0.2n {SIGNAL_STOP_NS}n 0 5n", {
            "vod": ("v(outp) - v(outn)", start, SIGNAL_STOP_NS),
            "vidp": ("v(inp) - v(inn)", start, SIGNAL_STOP_NS),
        })
        return values["vidp"], values["vod"]

    def offset(self, value):
        self.set_offset(value)
        return self.output()[1]

    def referred_offset(self):
        points = []
        for vid in (0.0, GAIN_STEP):
            self.set_input(vid)
            points.append(self.output())
        self.set_input(0.0)
        gain = robia_trim.fit_gain(*zip(*points))
        return robia_trim.input_referred(points[0][1], gain), gain


def part_name():
    seed = os.environ.get("SIGNOFF_SEED", "")
    corner = os.environ.get("SIGNOFF_CORNER", "part")
    return f"{corner}-seed{seed}" if seed else corner


def bias_trim(part, folder, name):
    """The tester's bias passes: probes, then the codes that robia-trim names, into bias.csv."""
    path = folder / "bias.csv"
    part.set_offset(0)
    currents = {code: part.bias_current(code) for code in BIAS_PROBES}
    for _ in range(PASSES):
        robia_trim.write_bias(path, name, currents)
        trim = robia_trim.trim_files(path)
        if not trim.bias.next_codes:
            return path, trim
        for code in trim.bias.next_codes:
            currents[code] = part.bias_current(code)
    raise robia_trim.TrimError(f"bias search still open after {PASSES} passes")


def offset_trim(part, folder, name, bias_path, bias_code):
    """The tester's offset passes at the picked bias code, into offset.csv, with the gain step at GAIN_CODE."""
    path = folder / "offset.csv"
    part.set_bias(bias_code)
    rows = []
    for code in OFFSET_PROBES:
        rows.append((code, 0.0, part.offset(code)))
    part.set_offset(GAIN_CODE)
    part.set_input(GAIN_STEP)
    rows.append((GAIN_CODE, *part.output()))
    part.set_input(0.0)
    for _ in range(PASSES):
        robia_trim.write_offset(path, name, bias_code, rows)
        trim = robia_trim.trim_files(bias_path, path)
        if not trim.offset.next_codes:
            robia_trim.write_result(folder / "trim.csv", trim)
            return trim, {code: vod for code, vid, vod in rows if vid == 0}
        for code in trim.offset.next_codes:
            rows.append((code, 0.0, part.offset(code)))
    raise robia_trim.TrimError(f"offset search still open after {PASSES} passes")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    deck = folder / "trim.sp"
    write_deck(deck, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    with open(folder / "trim.log", "w") as log:
        simulator = Simulator(deck, log)
        try:
            simulator.command("option noinit")
            part = Part(simulator, vdd)
            name = part_name()

            bias_path, picked = bias_trim(part, folder, name)
            trim, offsets = offset_trim(part, folder, name, bias_path, picked.bias.code)
            untrimmed = robia_trim.input_referred(offsets[0], trim.gain)

            # drift of the trimmed part
            part.set_offset(trim.offset.code)
            shifts = {}
            for corner_temp in (COLD, HOT):
                part.set_temp(corner_temp)
                shifts[corner_temp] = part.referred_offset()[0]
            part.set_temp(temp)
            drift = robia_trim.drift_per_c(shifts[COLD], shifts[HOT], COLD, HOT)
        finally:
            simulator.close()

    print(f"offset_mv = {1e3 * trim.offset_input:.4f}")
    print(f"offset_untrimmed_mv = {1e3 * untrimmed:.4f}")
    print(f"offset_drift_uv_per_c = {1e6 * drift:.3f}")
    print(f"ibias_error_pct = {trim.bias.error_pct:.3f}")
    print(f"bias_code = {trim.bias.code}")
    print(f"offset_code = {trim.offset.code}")
    print(f"offset_step_uv = {1e6 * trim.offset.slope / abs(trim.gain):.2f}")
    print(f"gain = {abs(trim.gain):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, robia_trim.TrimError, OSError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
