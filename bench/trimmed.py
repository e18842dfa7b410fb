#!/usr/bin/env python3
"""Settling, loop margins, operating point or supply current of a part trimmed as production trims it.

python3 bench/trimmed.py settle   the settle deck at the picked bias code
python3 bench/trimmed.py stab     the stab deck at the picked bias code
python3 bench/trimmed.py op       the op bench's margins and output stage current at the picked bias code
python3 bench/trimmed.py supply   the supply deck at the picked bias code

Each is a bench of its own, so that every one runs only where its rows ask for it (the corners, the
points of the headroom row, the mismatch samples of the settling rows).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op  # noqa: E402
import trim  # noqa: E402
from netlist import levels_needed  # noqa: E402
from trim import SimulationError, robia_trim  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)\s")

# measures that may find no crossing, as the settle bench lists them
MAY_FAIL = {"last", "lastc", "entry", "tzero", "tturn", "errext", "larrive_in_nbias", "larrive_in_pbias"}
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
SETTLE = ("diff_ns", "cm_ns", "ring_ratio", "cm_error_mv", "vod_hold_mv", "line_share")
STAB = ("pm_main_deg", "pm_cmfb_deg", "fc_main_mhz", "fc_cmfb_mhz")
SUPPLY = ("idd_on_ua", "idd_off_ua")


def pick_bias_code(folder, root, header, netlist):
    """The code that production picks: trimmed at 27 C and 1.8 V, whatever the corner's own conditions."""
    deck = folder / "trim.sp"
    trim.write_deck(deck, root, header, netlist)
    lines = deck.read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".include") and header in line)
    lines[at + 1:at + 1] = [f".param vdd={TRIM_VDD}", f".temp {TRIM_TEMP}"]
    deck.write_text("\n".join(lines) + "\n")
    with open(folder / "trim.log", "w") as log:
        simulator = trim.Simulator(deck, log)
        try:
            simulator.command("option noinit")
            part = trim.Part(simulator, TRIM_VDD)
            part.set_temp(TRIM_TEMP)
            path, picked = trim.bias_trim(part, folder, trim.part_name())
        finally:
            simulator.close()
    robia_trim.write_result(folder / "trim.csv", picked)
    return picked.bias


def coded_deck(root, bench, header, netlist, code):
    """The bench deck with absolute includes, the corner's header and the picked bias code.

    The fixture's own parameter defaults would override the header's, because the last
    definition wins, so the header's parameters and the code are set again after it.
    """
    lines = (root / bench).read_text().splitlines()
    params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    out = [lines[0] + f" (bias code {code} from the trim procedure)",
           f'.include "{header}"', f'.include "{netlist}"']
    levels = levels_needed(Path(netlist).read_text(), trim.LEVELS, root)
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if not match:
            out.append(line)
            continue
        if match.group(1) in trim.LEVELS and match.group(1) not in levels:
            continue
        out.append(f'.include "{root / match.group(1)}"')
        if match.group(1) == "bench/fixture.spice":
            out += params + [f".param bias_code={code}"]
    return "\n".join(out) + "\n"


def run_deck(folder, name, text, wanted):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise SimulationError(f"ngspice exited with {run.returncode} on {deck.name}")

    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line.strip())
        if failed and failed.group(1) not in MAY_FAIL:
            raise SimulationError(f"{deck.name}: measure {failed.group(1)} failed")
        if line.startswith("Error") and not failed and "RHS" not in line:
            raise SimulationError(f"{deck.name}: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{deck.name}: unreadable {line.strip()!r}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SimulationError(f"{deck.name} printed no {', '.join(missing)}")
    return figures


DECKS = {"settle": ("bench/settle.sp", SETTLE), "stab": ("bench/stab.sp", STAB),
         "supply": ("bench/supply.sp", SUPPLY)}
MODES = (*DECKS, "op")


def main(which):
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    bias = pick_bias_code(folder, root, header, netlist)
    if which == "op":
        shift = float(os.environ.get("SIGNOFF_VIN_SHIFT", "0"))
        margins, figures = op.measure(folder, header, netlist, shift, bias.code)
    else:
        bench, wanted = DECKS[which]
        figures = run_deck(folder, which, coded_deck(root, bench, header, netlist, bias.code), wanted)

    print(f"bias_code = {bias.code}")
    print(f"ibias_error_pct = {bias.error_pct:.3f}")
    if which == "op":
        op.report(margins, figures)
        return
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(f"usage: trimmed.py {' | '.join(MODES)}", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (SimulationError, op.MeasureError, robia_trim.TrimError, OSError, KeyError) as failure:
        print(f"trimmed bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
