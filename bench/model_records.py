#!/usr/bin/env python3
"""Runs the long records on the Verilog-A model and writes doc/model_records.rst.

The parameters are those that the model bench took at tt (make records runs it first).
"""

import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "robia.sim.model" / "spec" / "model" / "tt"
OUT = ROOT / "build" / "records"
REPORT = ROOT / "doc" / "model_records.rst"

SETTLE_LIMIT_NS, THD_LIMIT_DBC = 100.0, -40.0
PERIOD, ON_TIME, FIRST_FALL, VID = 1e-6, 200e-9, 0.8e-6, 0.25
AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45)
ON_TIMES = (40e-9, 50e-9, 60e-9, 80e-9, 100e-9, 150e-9, 200e-9, 300e-9, 500e-9)
SHIFTS = (-0.3, -0.2, -0.125, 0.0, 0.125, 0.2, 0.3)
THD_PEAKS = (0.25, 0.5, 1.0, 1.4, 1.6, 1.7)
THD_FREQUENCIES = (0.1e6, 0.3e6, 1e6, 3e6, 10e6, 20e6)
TRAIN = 1000


class Records:
    def __init__(self, parameters):
        OUT.mkdir(parents=True, exist_ok=True)
        model.spiceinit(OUT, ROOT)
        (OUT / "model_wrapper.spice").write_text(model.wrapper(parameters))
        self.params = [line for line in (RUN / "header.spice").read_text().splitlines()
                       if line.lower().startswith((".param", ".temp"))]
        self.count = 0

    def deck(self, title, lines, control):
        return "\n".join([f"robia model record: {title}", f'.include "{OUT / "model_wrapper.spice"}"',
                          f'.include "{ROOT / "bench/fixture.spice"}"', *self.params,
                          f"xdut {model.PINS} robia", *lines, ".control", "set wr_singlescale",
                          "set wr_vecnames", "option numdgt=10", *control, ".endc", ".end"]) + "\n"

    def simulate(self, title, lines, control, vectors):
        self.count += 1
        name = f"record_{self.count}"
        control = control + [f"wrdata {name}.txt {vectors}"]
        model.run(OUT, name, self.deck(title, lines, control))
        return model_fit.read_table(OUT / f"{name}.txt")

    def train(self, pulses=3, on_time=ON_TIME, vid=VID, shift=0.0):
        """Settling of each pulse of a train, the input's sign reversed in each off time as in the settle bench."""
        falls = [FIRST_FALL + k * PERIOD for k in range(pulses)]
        edge = 0.5e-9
        pd_points = [(0.0, "{vdd}")]
        inp_points = [(0.0, 1)]
        for k, fall in enumerate(falls):
            pd_points += [(fall, "{vdd}"), (fall + edge, "0"), (fall + on_time, "0"), (fall + on_time + edge, "{vdd}")]
            if k:
                switch = fall - (PERIOD - on_time) / 2
                inp_points += [(switch, (-1) ** (k - 1)), (switch + 1e-9, (-1) ** k)]

        def pwl(points):
            return "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"

        def inputs(sign):
            return pwl([(t, f"{{vcm{sign * s * vid / 2:+.6g}}}") for t, s in inp_points])

        stimulus = [f".param vin_shift={shift}", f"vinp inp_src 0 {inputs(1)}", f"vinn inn_src 0 {inputs(-1)}",
                    "rinp inp_src inp 50", "rinn inn_src inn 50", "rpd pd_src pd 50"]
        stop = falls[-1] + on_time + 20e-9

        # held on for the final value of either sign, at the end of the first two windows
        held = self.simulate("held on", stimulus + ["vpd pd_src 0 0"],
                             ["option trtol=0.25 method=gear", f"tran 0.1n {falls[1] + on_time:.9g} 0 2n"],
                             "v(outp) v(outn)")
        vod_held = held["v(outp)"] - held["v(outn)"]
        finals = [model_fit.value_at(held["time"], vod_held, falls[k] + on_time - 1e-9) for k in (0, 1)]

        pulsed = self.simulate("pulse train", stimulus + [f"vpd pd_src 0 {pwl(pd_points)}"],
                               ["option trtol=0.25 method=gear", f"tran 0.1n {stop:.9g} 0 2n"],
                               "v(pd) v(outp) v(outn)")
        vod = pulsed["v(outp)"] - pulsed["v(outn)"]
        return [1e9 * model_fit.pulse_settling(pulsed["time"], vod, pulsed["v(pd)"], finals[k % 2], fall, on_time)
                for k, fall in enumerate(falls)]

    def thd(self, peak, frequency):
        """Held-on distortion of a sine at vod peak, over four periods after at least 1 us."""
        period = 1 / frequency
        start = max(1e-6, 5 * period)
        lines = [f"vinp inp_src 0 sin({{vcm}} {peak / 8:.6g} {frequency:.6g})",
                 f"vinn inn_src 0 sin({{vcm}} {-peak / 8:.6g} {frequency:.6g})",
                 "rinp inp_src inp 50", "rinn inn_src inn 50", "vpd pd_src 0 0", "rpd pd_src pd 50"]
        table = self.simulate(f"thd at {peak} V, {frequency:.3g} Hz", lines,
                              ["option trtol=0.25 method=gear",
                               f"tran {period / 400:.6g} {start + 4 * period:.9g} 0 {period / 400:.6g}"],
                              "v(outp) v(outn)")
        return model_fit.harmonic_distortion(table["time"], table["v(outp)"] - table["v(outn)"], frequency, start, 4)


def attempt(function, *arguments):
    try:
        return function(*arguments), None
    except (ModelError, OSError) as failure:
        return None, str(failure)


def settle_cell(times, failure):
    if failure:
        return f"simulation failed: {failure}", "failed"
    worst = max(times)
    if math.isinf(worst):
        return "not settled in the window", "missed"
    return f"{worst:.2f} ns", "met" if worst <= SETTLE_LIMIT_NS else "missed"


def table(headers, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def main():
    source = RUN / "model_parameters.json"
    if not source.is_file():
        sys.exit(f"model_records: no {source.relative_to(ROOT)}; run the model bench at tt first (make records)")
    parameters = json.loads(source.read_text())
    bench = model.figures((RUN / "command.log").read_text(),
                          ("settle_error_pct", "diff_ns_model", "diff_ns_transistors"), "the model bench")
    records = Records(parameters)
    failures = 0
    out = ["Model records", "=============", "",
           "Generated by bench/model_records.py (``make records``); do not edit. Every figure below comes from "
           "the Verilog-A model (model/robia.va), run in ngspice with the parameters that the model bench "
           f"(bench/model.py) took from its block simulations at tt in {RUN.relative_to(ROOT)}. Run of "
           f"{datetime.date.today().isoformat()} on commit {commit()}. The model has no mismatch, no noise and no dependence on the input common mode, "
           "so these records show its loop, slew and power-up, not the transistors' second-order effects. "
           f"In that run the model settled in {bench['diff_ns_model']:.2f} ns against the transistors' "
           f"{bench['diff_ns_transistors']:.2f} ns ({bench['settle_error_pct']:+.2f}%). "
           f"A settling time is the worst of the pulses, from the 50% point of pd falling until vod stays "
           f"within 1% of its held-on value, against the specification's {SETTLE_LIMIT_NS:g} ns. Failures "
           "are kept as rows.", ""]

    out += ["Parameters", "----------", ""]
    out += table(["Parameter", "Value"], [[name, f"{parameters[name]:.6g}"] for name in model.PARAMETERS])

    def settle_record(title, label, values, call):
        nonlocal failures
        rows = []
        for value in values:
            times, failure = attempt(call, value)
            cell, status = settle_cell(times, failure)
            failures += status == "failed"
            rows.append([label(value), cell, status])
        return [title, "-" * len(title), ""] + table(["Condition", "Settling", "Status"], rows)

    out += settle_record("Settling against input amplitude", lambda v: f"vid {v:g} V (vod {4 * v:g} V)",
                         AMPLITUDES, lambda v: records.train(vid=v))
    out += settle_record("Settling against on-time", lambda v: f"on for {1e9 * v:g} ns in every 1 us",
                         ON_TIMES, lambda v: records.train(on_time=v))
    out += settle_record("Settling against input common mode", lambda v: f"vdd/2 {v:+g} V", SHIFTS,
                         lambda v: records.train(shift=v))

    rows = []
    for peak in THD_PEAKS:
        value, failure = attempt(records.thd, peak, 1e6)
        rows.append([f"vod {peak:g} V peak, 1 MHz"] + thd_cells(value, failure))
    for frequency in THD_FREQUENCIES:
        value, failure = attempt(records.thd, 1.0, frequency)
        rows.append([f"vod 1 V peak, {frequency / 1e6:g} MHz"] + thd_cells(value, failure))
    failures += sum(row[-1] == "failed" for row in rows)
    out += ["Distortion, held on", "-------------------", "",
            f"Harmonics 2 to 10 over four whole periods, against the specification's {THD_LIMIT_DBC:g} dBc.", ""]
    out += table(["Condition", "THD", "Status"], rows)

    times, failure = attempt(records.train, TRAIN)
    out += [f"Train of {TRAIN} pulses", "-" * len(f"Train of {TRAIN} pulses"), ""]
    if failure:
        failures += 1
        out += [f"The simulation failed: {failure}", ""]
    else:
        finite = [t for t in times if math.isfinite(t)]
        late = sum(t > SETTLE_LIMIT_NS for t in times)
        out += [f"{TRAIN} pulses of 200 ns in every 1 us, the input's sign reversed in each off time.", ""]
        out += table(["Figure", "Value"], [
            ["first pulse", f"{times[0]:.2f} ns"],
            ["last pulse", f"{times[-1]:.2f} ns"],
            ["fastest pulse", f"{min(finite):.2f} ns" if finite else "none settled"],
            ["slowest pulse", f"{max(times):.2f} ns"],
            ["spread, slowest less fastest", f"{max(times) - min(finite):.3f} ns" if finite else "none settled"],
            [f"pulses over {SETTLE_LIMIT_NS:g} ns or not settled", str(late)],
        ])

    REPORT.write_text("\n".join(out).rstrip() + "\n")
    print(f"model_records: {REPORT.relative_to(ROOT)} written, {failures} failed simulations")
    return 1 if failures else 0


def thd_cells(value, failure):
    if failure:
        return [f"simulation failed: {failure}", "failed"]
    return [f"{value:.1f} dBc", "met" if value <= THD_LIMIT_DBC else "missed"]


if __name__ == "__main__":
    sys.exit(main())
