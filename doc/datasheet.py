#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.rst and README.md from sign-off runs.

python3 doc/datasheet.py --take robia      copies build/signoff/robia's values.csv and report.json
                                           into doc/runs/ with the commit they were run on (HEAD,
                                           or --commit C where only documents changed since C)
python3 doc/datasheet.py                   rewrites every generated table from doc/runs/
"""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc" / "runs"
GENERATOR = "doc/datasheet.py"

# electrical characteristics: row, parameter, conditions
ELECTRICAL = [
    ("Power-up and settling", [
        ("settle_diff", "Differential settling to 1%", "250 mV input, from pd falling through 50%"),
        ("settle_cm", "Common-mode settling to 1%", "250 mV input, from pd falling through 50%"),
        ("ring", "Largest error after band entry", "over the 1% band's half-width"),
        ("vod_at_release", "Differential output at hold release", ""),
        ("line_share_at_release", "Least core bias line share at hold release", ""),
        ("ref_startup", "Reference current within 1%", "from pd falling through 50%"),
        ("ref_ramp", "Reference after a supply ramp with pd low", "over its pulsed value"),
    ]),
    ("Amplifier, held on", [
        ("gain", "Closed-loop gain", "vod over vid"),
        ("bandwidth", "Closed-loop -3 dB bandwidth", "1 pF on each output"),
        ("pm_main", "Differential loop phase margin", ""),
        ("pm_cmfb", "Common-mode loop phase margin", ""),
        ("thd", "Total harmonic distortion", "2 Vpp differential output, 1 MHz, 1.7 V, -40 C"),
        ("cm_error", "Output common mode less vdd/2", ""),
        ("noise", "Input-referred noise density", "1 MHz, estimate from .noise"),
    ]),
    ("Supply", [
        ("idd_on", "Supply current, on", "nominal codes, tt only"),
        ("idd_off", "Supply current, off", "pd high, 125 C"),
    ]),
    ("Trim", [
        ("bias_trimmed", "Bias current after trim", "27 C, 1.8 V, against 10 uA"),
        ("offset_untrimmed", "Input offset before trim, sigma", "tt, 27 C, 1.8 V, 20 samples"),
        ("offset_trimmed", "Input offset after trim", "tt, 27 C, 1.8 V, 20 samples"),
        ("offset_drift", "Drift of the trimmed offset, sigma", "-40 C to 125 C, 20 samples"),
    ]),
    ("Model", [
        ("model_settle", "Model against transistors, settling time", "differential settling"),
    ]),
]

SOURCE_MODEL = {"model_settle": "model against extracted core"}
STATUS = {"pass": "met", "fail": "missed", "pending": "missed, pending", "open": "missed, pending"}


class DatasheetError(RuntimeError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"no {shown(path)}; take a run first (--take)")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{shown(path)}: not a values.csv (header {reader.fieldnames})")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{shown(path)}:{line}: value {record['value']!r} is not a number")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def read_rows(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    specs = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        specs += tomllib.loads((ROOT / included).read_text()).get("spec", [])
    specs += data.get("spec", [])
    return {spec["name"]: spec for spec in specs}


def read_corners(config):
    """Corner names in the order that the locked file and then the configuration give them."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        corners += [corner["name"] for corner in tomllib.loads((ROOT / included).read_text()).get("corner", [])]
    return corners + [corner["name"] for corner in data.get("corner", [])]


def read_pending():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def number(value, digits=4):
    """A figure to four significant digits, with no exponent for the datasheet's ranges."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    decimals = max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)
    return f"{value:.{decimals}f}"


def limit(value):
    return f"{value:g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{limit(low)} to {limit(high)}"
    if low is not None:
        return f"at least {limit(low)}"
    if high is not None:
        return f"at most {limit(high)}"
    return ""


def spread(records):
    """Least, typical (tt with no point or sample) and greatest of a row's values."""
    if not records:
        return None
    values = [value for _, value, _ in records]
    typical = [value for where, value, _ in records if where == "tt"]
    if not typical:
        # a row that names its own temperature or supply: its one point at the tt process
        typical = [value for where, value, _ in records if where.startswith("tt ") and "sample" not in where]
        typical = typical if len(typical) == 1 else []
    return min(values), typical[0] if typical else None, max(values)


def worst(spec, records, figure):
    """The row's figure as the run gives it, and where the value nearest to it was taken."""
    if figure is None:
        return None, ""
    if spec.get("statistic"):
        # the run gives a statistic as one value, its where naming the samples
        if len(records) == 1 and spec["statistic"] in records[0][0]:
            return figure, records[0][0]
        corners = sorted({where.split()[0] for where, _, _ in records})
        return figure, f"{', '.join(corners)}, {spec['statistic']} of {len(records)} samples"
    where = min(records, key=lambda record: abs(record[1] - figure))[0] if records else ""
    return figure, where


class Run:
    def __init__(self, name):
        self.name = name
        self.values = read_values(RUNS / f"{name}.csv")
        path = RUNS / f"{name}.json"
        if not path.exists():
            raise DatasheetError(f"no {path.relative_to(ROOT)}; take a run first (--take)")
        self.report = json.loads(path.read_text())
        for key in ("commit", "date", "command", "verdict", "figures", "rows"):
            if key not in self.report:
                raise DatasheetError(f"{path.relative_to(ROOT)} has no {key}")

    def label(self):
        return f"``{self.report['command']}`` on commit {self.report['commit']} ({self.report['date']})"

    def figure(self, row):
        return self.report["figures"].get(f"spec.{row}")

    def status(self, row, spec, pending):
        if spec.get("stretch"):
            figure = self.figure(row)
            if figure is None:
                return "not run"
            outside = (spec.get("min") is not None and figure < spec["min"]) or \
                      (spec.get("max") is not None and figure > spec["max"])
            return "printed only, missed" if outside else "printed only"
        status = self.report["rows"].get(row)
        if status is None:
            return "not run"
        if status != "pass" and any(key.endswith(f":spec:{row}") for key, _ in pending):
            return "missed, pending"
        return STATUS.get(status, status)


def rst_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + rows:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def md_table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in rows]
    return out


def electrical_table(run, specs):
    out = []
    for group, rows in ELECTRICAL:
        out += [group, "^" * len(group), ""]
        lines = []
        for row, title, conditions in rows:
            spec = specs[row]
            records = run.values.get(row, [])
            if spec.get("statistic"):
                least = greatest = None
                typical = run.figure(row)
            else:
                found = spread(records)
                least, typical, greatest = found if found else (None, None, None)
            unit = records[0][2] if records else spec.get("unit", "")
            lines.append([title, conditions, number(least), number(typical), number(greatest), unit,
                          limit_text(spec), SOURCE_MODEL.get(row, "extracted core")])
        out += rst_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "From"], lines,
                         [24, 26, 8, 8, 8, 7, 11, 12])
        out.append("")
    return out[:-1]


def row_lines(run, specs, pending):
    lines = []
    for name, spec in specs.items():
        records = run.values.get(name, [])
        typical = [value for where, value, _ in records if where == "tt"]
        figure, where = worst(spec, records, run.figure(name))
        unit = records[0][2] if records else spec.get("unit", "")
        lines.append([name, f"{limit_text(spec)} {unit}" if limit_text(spec) else "no limit",
                      f"{number(typical[0])} {unit}" if typical else "",
                      f"{number(figure)} {unit}" if figure is not None else "",
                      where, run.status(name, spec, pending)])
    return lines


def core_lines(run, specs):
    lines = []
    for name, spec in specs.items():
        found = spread(run.values.get(name, []))
        unit = spec.get("unit", "")
        least, typical, greatest = found if found else (None, None, None)
        lines.append([spec.get("about", name).split(":", 1)[-1].strip().capitalize(), number(least),
                      number(typical), number(greatest), unit, limit_text(spec)])
    for figure, title, unit in (("robia_core.area_um2", "Drawn area", "um2"),
                                ("robia_core.wiring_fF", "Extracted wiring capacitance", "fF")):
        value = run.report["figures"].get(figure)
        lines.append([title, "", number(value) if value is not None else "not run", "", unit, ""])
    return lines


POWERUP = [
    ("Reference current within 1%", "ref_startup"),
    ("Latest bias line within 1% of its final value", "line_ns"),
    ("hold released", "hold_ns"),
    ("Common mode within 1%", "settle_cm"),
    ("Differential output within 1%", "settle_diff"),
]


def powerup_table(run):
    """Power-up timeline at each corner, every time from pd falling through its 50% level."""
    printed_figures = run.report.get("printed")
    if not printed_figures:
        raise DatasheetError("the robia run has no printed figures from its logs; take it again")
    corners = [corner for corner in read_corners("signoff/robia.toml") if corner in printed_figures["hold_ns"]]
    lines = []
    for title, key in POWERUP:
        if key in printed_figures:
            values = [printed_figures[key].get(corner) for corner in corners]
        else:
            found = {where: value for where, value, _ in run.values.get(key, [])}
            values = [found.get(corner) for corner in corners]
        lines.append([title] + [number(value) if value is not None else "not run" for value in values])
    return rst_table(["Event, ns after pd falls"] + corners, lines)


def core_sentence(run):
    checks = run.report.get("checks", {})
    figures = run.report["figures"]
    gain, ugf = figures.get("spec.open_loop_gain"), figures.get("spec.unity_gain_frequency")
    if gain is None or ugf is None:
        raise DatasheetError("the robia_core run has no open-loop gain or unity-gain frequency")
    words = {"pass": "passed", "fail": "failed"}
    return (f"robia_core alone ({run.label().replace('``', '`')}, extracted layout, biased by robia_ref): "
            f"open-loop gain {number(gain)} dB and unity-gain frequency {number(ugf)} MHz at the worst of its "
            f"corners. DRC {words.get(checks.get('drc'), checks.get('drc', 'not run'))}, "
            f"LVS {words.get(checks.get('lvs'), checks.get('lvs', 'not run'))}, and the planted layout fault "
            f"{'was caught' if checks.get('faults') == 'pass' else 'check ' + checks.get('faults', 'not run')}.")


def records_block():
    """The sections of doc/model_records.rst after its parameters, one heading level down."""
    path = ROOT / "doc" / "model_records.rst"
    if not path.exists():
        raise DatasheetError("no doc/model_records.rst; run make records")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines[:-1])
              if lines[index + 1] and set(lines[index + 1]) == {"-"} and len(lines[index + 1]) >= len(line) > 0]
    sections = [index for index in starts if lines[index] != "Parameters"]
    if not sections:
        raise DatasheetError("doc/model_records.rst has no record sections")
    body = lines[sections[0]:]
    for index in range(len(body) - 1):
        if body[index + 1] and set(body[index + 1]) == {"-"} and index + sections[0] in starts:
            body[index + 1] = "^" * len(body[index])
    return body


def replace_block(path, name, lines, markdown=False):
    text = path.read_text()
    if markdown:
        begin = f"<!-- begin generated: {name} ({GENERATOR}) -->"
        end = f"<!-- end generated: {name} -->"
    else:
        begin = f".. begin generated: {name} ({GENERATOR})"
        end = f".. end generated: {name}"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"{path.relative_to(ROOT)}: no single block '{name}' between its markers")
    block = "\n".join([begin, ""] + lines + ["", end])
    path.write_text(pattern.sub(lambda _: block, text))


HOLD = re.compile(r"^hold_ns = (\S+)$")
ECHO = re.compile(r"^(line_ns_[a-z_]+) = (\S+)$")


def hold_delay_ns(log):
    """Latest fall of hold after pd's 50% point over the pulses of one settle run, in ns, as the bench prints it."""
    lines = [line.strip() for line in log.splitlines()]
    stuck = next((line for line in lines if line.startswith("hold never fell")), None)
    if stuck:
        raise DatasheetError(f"settle log says {stuck}")
    printed = [match.group(1) for match in map(HOLD.match, lines) if match]
    if len(printed) != 1:
        raise DatasheetError(f"settle log has {len(printed) or 'no'} hold_ns lines, not one")
    try:
        return float(printed[0])
    except ValueError:
        raise DatasheetError(f"settle log has an unreadable hold_ns of {printed[0]}")


def latest_line_ns(log):
    """Latest 1% time of the bias lines in one startup run, in ns."""
    times = [float(match.group(2)) for match in map(ECHO.match, (line.strip() for line in log.splitlines()))
             if match]
    if not times:
        raise DatasheetError("startup log has no bias-line times (line_ns_*)")
    return max(times)


def printed(folder, corners):
    """Figures that the datasheet takes from the run logs at each corner."""
    found = {"hold_ns": {}, "line_ns": {}}
    for corner in corners:
        for bench, key, reader in (("settle", "hold_ns", hold_delay_ns), ("startup", "line_ns", latest_line_ns)):
            log = folder / "spec" / bench / corner / "run.log"
            if not log.exists():
                raise DatasheetError(f"no {log.relative_to(ROOT)}")
            try:
                found[key][corner] = reader(log.read_text())
            except DatasheetError as failure:
                raise DatasheetError(f"{log.relative_to(ROOT)}: {failure}")
    return found


SIMULATED = ["bench", "spice", "xschem", "layout", "model", "signoff", "trim", "Makefile"]


def take(name, commit="HEAD"):
    """Copies a run's values and the parts of its report that the tables use into doc/runs/.

    commit names the commit that the run was made on. Later commits may change documents only,
    so every file that a run reads must be the same at that commit and in the working tree.
    """
    folder = ROOT / "build" / "signoff" / name
    values, report = folder / "spec" / "values.csv", folder / "report.json"
    for path in (values, report):
        if not path.exists():
            raise DatasheetError(f"no {path.relative_to(ROOT)}; run signoff run signoff/{name}.toml first")
    data = json.loads(report.read_text())
    if "spec" not in data.get("checks", {}):
        raise DatasheetError(f"{report.relative_to(ROOT)} has no spec check")
    found = subprocess.run(["git", "rev-parse", "--short", commit], cwd=ROOT, capture_output=True, text=True)
    if found.returncode:
        raise DatasheetError(f"no commit {commit}")
    commit = found.stdout.strip()
    changed = subprocess.run(["git", "diff", "--name-only", commit, "--", *SIMULATED], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split()
    if changed:
        raise DatasheetError(f"{', '.join(changed[:3])} differ from commit {commit}, so the run cannot be named by it")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime).date().isoformat()
    kept = {
        "commit": commit,
        "date": stamp,
        "command": f"signoff run signoff/{name}.toml",
        "verdict": data.get("verdict"),
        "figures": {key: value for key, value in data.get("figures", {}).items()},
        "rows": {item["name"]: item["status"] for item in data["checks"]["spec"]["items"]},
        "checks": {check: result["status"] for check, result in data["checks"].items()},
        "note": f"generated by {GENERATOR} --take {name} from build/signoff/{name}/report.json",
    }
    if name == "robia":
        kept["printed"] = printed(folder, read_corners("signoff/robia.toml"))
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{name}.csv").write_text(values.read_text())
    (RUNS / f"{name}.json").write_text(json.dumps(kept, indent=1, sort_keys=True) + "\n")
    print(f"datasheet: took build/signoff/{name} as the run of commit {commit}")


def generate():
    robia, core = Run("robia"), Run("robia_core")
    specs = read_rows("signoff/robia.toml")
    core_specs = read_rows("signoff/robia_core.toml")
    pending = read_pending()
    missing = [row for _, rows in ELECTRICAL for row, _, _ in rows if row not in specs]
    if missing:
        raise DatasheetError(f"rows of the electrical table not in signoff/robia.toml: {', '.join(missing)}")

    runs = [f"The figures come from {robia.label()}, which ended in SIGNOFF {robia.report['verdict']}, and "
            f"from {core.label()}, which ended in SIGNOFF {core.report['verdict']}."]
    datasheet = ROOT / "doc" / "datasheet.rst"
    replace_block(datasheet, "runs", runs)
    replace_block(datasheet, "electrical", electrical_table(robia, specs))
    replace_block(datasheet, "powerup", powerup_table(robia))
    replace_block(datasheet, "records", records_block())
    header = ["Row", "Limit", "Typical", "Worst", "Where", "Status"]
    replace_block(datasheet, "rows", rst_table(header, row_lines(robia, specs, pending), [16, 14, 12, 12, 26, 12]))
    replace_block(datasheet, "core", rst_table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit"],
                                               core_lines(core, core_specs)))
    replace_block(datasheet, "open", rst_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in pending],
                                               [22, 78]))

    readme = ROOT / "README.md"
    replace_block(readme, "core", [core_sentence(core)], markdown=True)
    replace_block(readme, "runs", [runs[0].replace("``", "`")], markdown=True)
    replace_block(readme, "rows", md_table(header, row_lines(robia, specs, pending)), markdown=True)
    print("datasheet: tables of doc/datasheet.rst and README.md rewritten")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--take", action="append", default=[], metavar="CONFIG",
                        help="copy build/signoff/CONFIG's run into doc/runs/ first (robia, robia_core)")
    parser.add_argument("--commit", default="HEAD", help="the commit that the taken runs were made on")
    args = parser.parse_args()
    for name in args.take:
        take(name, args.commit)
    generate()


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as failure:
        sys.exit(f"datasheet: {failure}")
