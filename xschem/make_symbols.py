#!/usr/bin/env python3
"""Writes the xschem symbols of the leaf cells and of robia into xschem/."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
LEAVES = ("robia_ref", "robia_input", "robia_output", "robia_cmfb", "robia_osdac")

PIN_SYMBOLS = {"ipin": "in", "opin": "out", "iopin": "inout"}
SUPPLIES = {"vdd": "top", "vss": "bottom"}

# inouts drawn on the left with the inputs: bias lines and control nodes that the cell takes in
LEFT_INOUTS = {
    "robia_ref": set(),
    "robia_input": {"in_nbias", "in_pbias", "in_ptail"},
    "robia_output": {"pgate_p", "ngate_p", "pgate_n", "ngate_n", "out_nbias", "out_pbias"},
    "robia_cmfb": {"cm_nbias"},
    "robia_osdac": {"os_nbias"},
}

# robia has no schematic, so its directions are those of the pin table in README.md
ROBIA_OUTPUTS = {"outp", "outn", "ibias_mon"}

PITCH = 20
STUB = 20
PIN_TEXT = 0.2
NAME_TEXT = 0.3
# width of one character of xschem's font at size 1, in schematic units
CHARACTER = 30


def schematic_pins(cell):
    """(name, direction) of each pin instance, in the order of the file."""
    pins = []
    pattern = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} .*\blab=([^\s}]+)")
    for line in (XSCHEM / f"{cell}.sch").read_text().splitlines():
        match = pattern.match(line)
        if match:
            pins.append((match.group(2), PIN_SYMBOLS[match.group(1)]))
    if not pins:
        sys.exit(f"make_symbols: no pins in xschem/{cell}.sch")
    return pins


def subckt_ports(path, cell):
    """Ports of .subckt CELL in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    sys.exit(f"make_symbols: no .subckt {cell} in {path.relative_to(ROOT)}")


def robia_pins():
    pins = []
    for port in subckt_ports(ROOT / "spice" / "robia.spice", "robia"):
        if port in SUPPLIES:
            pins.append((port, "inout"))
        elif port in ROBIA_OUTPUTS:
            pins.append((port, "out"))
        else:
            pins.append((port, "in"))
    return pins


def side(cell, name, direction):
    if name in SUPPLIES:
        return SUPPLIES[name]
    if direction == "in" or name in LEFT_INOUTS.get(cell, set()):
        return "left"
    return "right"


def text_width(text, size):
    return len(text) * CHARACTER * size


def snap(value):
    return int(math.ceil(value / 10.0) * 10)


def symbol(cell, pins, source, extra=""):
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for name, direction in pins:
        sides[side(cell, name, direction)].append(name)
    rows = max(len(sides["left"]), len(sides["right"]), 1)

    # box: pin rows at the pitch, a free row at the top and bottom for the supply names
    first_y = -(rows - 1) * PITCH // 2
    top = first_y - 2 * PITCH
    bottom = first_y + (rows - 1) * PITCH + 2 * PITCH
    left_text = max((text_width(name, PIN_TEXT) for name in sides["left"]), default=0)
    right_text = max((text_width(name, PIN_TEXT) for name in sides["right"]), default=0)
    half = snap((left_text + right_text + text_width(cell, NAME_TEXT)) / 2 + 20)

    places = {}
    for row, name in enumerate(sides["left"]):
        places[name] = ("left", -half - STUB, first_y + row * PITCH)
    for row, name in enumerate(sides["right"]):
        places[name] = ("right", half + STUB, first_y + row * PITCH)
    for count, name in enumerate(sides["top"]):
        places[name] = ("top", count * 4 * PITCH, top - STUB)
    for count, name in enumerate(sides["bottom"]):
        places[name] = ("bottom", count * 4 * PITCH, bottom + STUB)

    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        f"* written by xschem/make_symbols.py from {source}",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
    ]
    if extra:
        lines.append(extra)
    lines += ["}", "V {}", "S {}", "E {}"]

    lines += [
        f"L 4 {-half} {top} {half} {top} {{}}",
        f"L 4 {-half} {bottom} {half} {bottom} {{}}",
        f"L 4 {-half} {top} {-half} {bottom} {{}}",
        f"L 4 {half} {top} {half} {bottom} {{}}",
        f"T {{@symname}} 0 {first_y + (rows - 1) * PITCH // 2} 0 0 {NAME_TEXT} {NAME_TEXT} {{hcenter=true vcenter=true}}",
        f"T {{@name}} {half} {top - 2 * PITCH} 0 1 {PIN_TEXT} {PIN_TEXT} {{}}",
    ]

    # pins in port order, so that @pinlist follows the subcircuit
    for name, direction in pins:
        where, x, y = places[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if where == "left":
            lines.append(f"L 4 {x} {y} {x + STUB} {y} {{}}")
            lines.append(f"T {{{name}}} {x + STUB + 5} {y - 4} 0 0 {PIN_TEXT} {PIN_TEXT} {{}}")
        elif where == "right":
            lines.append(f"L 4 {x - STUB} {y} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {x - STUB - 5} {y - 4} 0 1 {PIN_TEXT} {PIN_TEXT} {{}}")
        elif where == "top":
            lines.append(f"L 4 {x} {y} {x} {y + STUB} {{}}")
            lines.append(f"T {{{name}}} {x} {y + STUB + 4} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}")
        else:
            lines.append(f"L 4 {x} {y - STUB} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {x} {y - STUB - 14} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def main():
    for cell in LEAVES:
        text = symbol(cell, schematic_pins(cell), f"xschem/{cell}.sch")
        (XSCHEM / f"{cell}.sym").write_text(text)

    # robia has no schematic: the netlist includes its SPICE level, found beside this folder
    definition = ('spice_sym_def="tcleval(.include '
                  '[file normalize [file dirname [abs_sym_path robia.sym]]/../spice/robia.spice])"')
    (XSCHEM / "robia.sym").write_text(symbol("robia", robia_pins(), "spice/robia.spice", definition))


if __name__ == "__main__":
    main()
