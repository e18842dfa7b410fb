#!/usr/bin/env python3
"""Runs the benches once at the crossings of the specification's ranges and writes doc/crossings.rst."""

import csv
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "crossings.toml"
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"

CROSSINGS = [
    ("slow_cold", "ss", 1.7, -40, "typical", "slow and cold"),
    ("fast_hot_low", "ff", 1.7, 125, "low", "fast and hot at low supply"),
    ("ss_lowrc_cold", "ss", 1.7, -40, "low", "slow transistors, low resistors and capacitors"),
    ("ss_lowrc_hot", "ss", 1.7, 125, "low", "slow transistors, low resistors and capacitors"),
    ("ff_highrc_cold", "ff", 1.7, -40, "high", "fast transistors, high resistors and capacitors"),
    ("ff_highrc_hot", "ff", 1.7, 125, "high", "fast transistors, high resistors and capacitors"),
]

# the shortest bench of each block, and the main function
BENCHES = ["op", "stab", "ac", "startup", "supply", "settle", "thd", "trimmed", "dcop"]


def value(item):
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    return repr(item)


def kept(row):
    """Rows that a corner bears on: no mismatch samples, no corner list, no trim-code sweep."""
    at = row.get("at", {})
    return "samples" not in row and "corners" not in row and "os_code" not in at \
        and ("vin_shift" not in at or row["figure"].startswith("op."))


def write_config():
    project = tomllib.loads((ROOT / "signoff" / "robia.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    lines = [f'include = "{project["include"]}"', 'name = "robia"', "", "[library]"]
    lines += [f"{key} = {value(item)}" for key, item in project["library"].items()]
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {value(item)}" for key, item in cell.items()]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "x_{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}"]
        if passives != "typical":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    for bench in project["bench"]:
        lines += ["", "[[bench]]"] + [f"{key} = {value(item)}" for key, item in bench.items()]
    for row in project.get("spec", []):
        if kept(row):
            lines += ["", "[[spec]]"] + [f"{key} = {value(item)}" for key, item in row.items()]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")
    return {row["name"]: row for row in limits["spec"] + [r for r in project.get("spec", []) if kept(r)]}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "printed"


def verdict(row, number, where):
    if row.get("stretch"):
        return "stretch, printed only"
    if "corners" in row and where.split()[0] not in row["corners"]:
        return "printed only, the row holds at " + ", ".join(row["corners"])
    low, high = row.get("min"), row.get("max")
    met = (low is None or number >= low) and (high is None or number <= high)
    return "met" if met else "MISSED"


def worst_device(where, runs=None):
    """The device that the op bench names for its least margin at one point of the run."""
    folder = (runs or OUT / "spec" / "op") / where.replace(" ", "_").replace("=", "_")
    log = folder / "command.log"
    if not log.exists():
        return "no op log"
    found = re.findall(r"^worst device: (.+?)\s*$", log.read_text(), re.MULTILINE)
    return found[-1] if len(found) == 1 else "not named in the op log"


def run_benches():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    corners = ",".join("x_" + name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", corners,
               "--samples", "0", "-j", os.environ.get("JOBS", "6"), "--out", str(OUT.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "crossings.log").write_text(run.stdout + run.stderr)
    (OUT / "run.txt").write_text(f"{commit} {run.returncode} {datetime.date.today().isoformat()}\n")


def main():
    rows = write_config()

    # --report writes the record again from the last run, without simulating
    if "--report" not in sys.argv[1:]:
        run_benches()
    values = OUT / "spec" / "values.csv"
    if not values.exists() or not (OUT / "run.txt").exists():
        sys.exit(f"crossings: no finished run in {OUT}, see {OUT / 'crossings.log'}")
    commit, returncode, day = (OUT / "run.txt").read_text().split()
    log = (OUT / "crossings.log").read_text()

    table = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)

    # every figure line names its variables, so only these words mark a run that broke
    failures = [line for line in log.splitlines()
                if re.search(r"\bfailed\b|\bcrash|timed out|^error", line, re.IGNORECASE)]

    out = ["Crossings of the specification's ranges", "=======================================", "",
           "The benches of every block were run once at the crossings of the specification's ranges, "
           "outside CI, by ``make crossings`` (bench/crossings.py, which writes this file). "
           f"Run of {day} on commit {commit}, with the extracted core and the other blocks as schematics, parallel identical transistors merged as in CI (bench/merge_parallel.py), no mismatch samples. "
           "Each crossing is at 1.7 V.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Process", "     - Temperature", "     - Resistors and capacitors",
           "     - Crossing"]
    for name, process, _, temp, passives, words in CROSSINGS:
        out += [f"   * - x_{name}", f"     - {process}", f"     - {temp} C", f"     - {passives}", f"     - {words}"]
    out += ["", "Results", "-------", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Row", "     - Where", "     - Value", "     - Limit", "     - Verdict", "     - Worst device"]
    missed = 0
    for name in sorted(table):
        row = rows.get(name, {})
        for record in table[name]:
            number = float(record["value"])
            result = verdict(row, number, record["where"])
            missed += result == "MISSED"
            device = worst_device(record["where"]) if row.get("figure", "").startswith("op.margin") else ""
            out += [f"   * - {name}", f"     - {record['where']}", f"     - {number:.4g} {record['unit']}",
                    f"     - {limit_text(row)}", f"     - {result}", f"     - {device}"]
    out += ["", f"{missed} values missed their limits."]
    if failures:
        out += ["", "Runs that failed or reported errors:", ""] + [f"- ``{line.strip()}``" for line in failures]
    if returncode != "0":
        out += ["", f"signoff sim exited with {returncode}, as it does when a row is missed."]
    REPORT.write_text("\n".join(out) + "\n")
    print(f"crossings: {missed} values missed, report in {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
