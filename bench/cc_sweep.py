#!/usr/bin/env python3
"""Runs settle and stab with the Miller capacitors 10% smaller and larger, and writes doc/cc_sweep.rst."""

import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "cc_sweep"
REPORT = ROOT / "doc" / "cc_sweep.rst"
CORNERS = ("ss_hot", "ff_cold")
SCALES = (0.9, 1.0, 1.1)
FIGURES = ("settle_diff", "settle_cm", "ring", "pm_main", "pm_cmfb")

# the four Miller capacitors of robia_output, by their gate-to-output terminals
MILLER = re.compile(r"^(XC\d+ \S*gate_[pn] out[pn] sky130_fd_pr__cap_mim_m3_1) W=(\S+) L=(\S+)(.*)$")


def scaled_netlists(scale):
    folder = OUT / f"netlists_{scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    side = math.sqrt(scale)
    found = 0
    for source in (ROOT / "build" / "xschem").glob("*.spice"):
        lines = []
        for line in source.read_text().splitlines():
            match = MILLER.match(line)
            if match and source.stem == "robia_output":
                width, length = float(match.group(2)) * side, float(match.group(3)) * side
                line = f"{match.group(1)} W={width:.3f} L={length:.3f}{match.group(4)}"
                found += 1
            lines.append(line)
        (folder / source.name).write_text("\n".join(lines) + "\n")
    if found != 4:
        sys.exit(f"cc_sweep: found {found} Miller capacitors in robia_output, expected 4")
    return folder


def config(folder, scale):
    """Locked rows and the ring row only, so that each corner runs each bench once."""
    path = OUT / f"robia_cc_{scale:g}.toml"
    path.write_text(f"""include = "signoff/robia.limits.toml"
name = "robia"

[library]
cells = ["robia_ref", "robia_input", "robia_output", "robia_cmfb", "robia_osdac"]
schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"

[[bench]]
name = "settle"
deck = "bench/settle.sp"
may_fail = ["last", "lastc", "entry", "tzero", "tturn", "errext", "larrive_in_nbias", "larrive_in_pbias"]

[[bench]]
name = "stab"
deck = "bench/stab.sp"

[[spec]]
name = "ring"
figure = "settle.ring_ratio"
max = 0.5
unit = "band"
""")
    return path


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    results = {}
    for scale in SCALES:
        folder = scaled_netlists(scale)
        path = config(folder, scale)
        out = OUT / f"run_{scale:g}"
        command = ["signoff", "sim", str(path.relative_to(ROOT)), "settle", "stab", "--corner", ",".join(CORNERS),
                   "--samples", "0", "-j", "4", "--out", str(out.relative_to(ROOT))]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"run_{scale:g}.log").write_text(run.stdout + run.stderr)
        values = out / "spec" / "values.csv"
        if not values.exists():
            sys.exit(f"cc_sweep: no {values}, see {OUT / f'run_{scale:g}.log'}")
        with values.open() as handle:
            for record in csv.DictReader(handle):
                if record["row"] in FIGURES and record["where"] in CORNERS:
                    results[(scale, record["row"], record["where"])] = (float(record["value"]), record["unit"])

    out = ["Miller capacitor sweep", "======================", "",
           "The Miller capacitors of robia_output were scaled by 0.9, 1.0 and 1.1 in area, and the settle and stab "
           "benches were run at ss_hot and ff_cold on the schematic, once, outside CI, by ``make cc_sweep`` "
           f"(bench/cc_sweep.py, which writes this file). Run of {datetime.date.today().isoformat()} on commit {commit}, "
           "nominal codes, input common mode at mid-supply, no mismatch samples.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Corner"]
    out += [f"     - Cc x {scale:g}" for scale in SCALES]
    for row in FIGURES:
        for corner in CORNERS:
            out += [f"   * - {row}", f"     - {corner}"]
            for scale in SCALES:
                value = results.get((scale, row, corner))
                out.append(f"     - {value[0]:.4g} {value[1]}" if value else "     - not run")
    REPORT.write_text("\n".join(out) + "\n")
    print(f"cc_sweep: report in {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
