import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
CASES = Path(__file__).resolve().parent / "cases"
LEAVES = ("robia_ref", "robia_input", "robia_output", "robia_cmfb", "robia_osdac")
PIN_KINDS = {"ipin": "in", "opin": "out", "iopin": "inout"}
README_KINDS = {"supply": "inout", "input": "in", "output": "out"}


def netlist(schematic, out, library=XSCHEM):
    """Runs xschem as the Makefile does, with LIBRARY searched for symbols."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"no xschemrc at {rcfile}")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(library))
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
         "-o", str(out), str(schematic)],
        capture_output=True, text=True, env=environment, timeout=120)
    result = out / (schematic.stem + ".spice")
    assert run.returncode == 0, f"xschem exited {run.returncode} on {schematic.name}:\n{run.stdout}{run.stderr}"
    assert result.is_file(), f"xschem wrote no netlist of {schematic.name}"
    return result.read_text()


def joined(text, top_level=False):
    """Lines with their continuations joined. xschem writes its top level commented out (**.subckt, *+)."""
    return re.sub(r"\n\*\+" if top_level else r"\n\+", " ", text).splitlines()


def subckt_ports(text, cell, top_level=False):
    keyword = "**.subckt" if top_level else ".subckt"
    for line in joined(text, top_level):
        words = line.split()
        if len(words) > 2 and words[0].lower() == keyword and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {cell}")


def instances(text, cell):
    lines = [line.split() for line in joined(text) if line[:1].lower() == "x"]
    return [words for words in lines if words[-1] == cell]


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            match = re.search(r"\{name=(\S+) dir=(in|out|inout)\}", line)
            assert match, f"pin without a name and a direction in {path.name}: {line}"
            pins.append((match.group(1), match.group(2)))
    assert pins, f"no pins in {path.name}"
    return pins


def readme_pins():
    """Pins and directions of the pin table in README.md, bus rows such as bias_trim4..0 expanded."""
    text = (ROOT / "README.md").read_text()
    table = text.split("## Pins", 1)[1].split("\n## ", 1)[0]
    pins = {}
    for row in table.splitlines():
        cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
        if len(cells) < 3 or cells[1] not in README_KINDS:
            continue
        for entry in cells[0].split(","):
            entry = entry.strip()
            bus = re.fullmatch(r"([a-z_]+?)(\d+)\.\.(\d+)", entry)
            names = [f"{bus.group(1)}{bit}" for bit in range(int(bus.group(2)), int(bus.group(3)) - 1, -1)] \
                if bus else [entry]
            for name in names:
                pins[name] = README_KINDS[cells[1]]
    assert pins, "no pin table in README.md"
    return pins


def test_robia_symbol_places_the_subcircuit(tmp_path):
    text = netlist(CASES / "robia_placed.sch", tmp_path)
    ports = subckt_ports((ROOT / "spice" / "robia.spice").read_text(), "robia")
    placed = instances(text, "robia")
    assert len(placed) == 1, f"expected one instance of robia, found {len(placed)}"
    assert placed[0][0] == "x1"
    assert placed[0][1:-1] == ports

    # the definition comes from the SPICE level, never from an empty subcircuit of xschem's
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert [Path(include).resolve() for include in includes] == [(ROOT / "spice" / "robia.spice").resolve()]
    assert not any(line.lower().startswith(".subckt robia") for line in text.splitlines())


def test_robia_symbol_pins_follow_the_readme():
    pins = symbol_pins(XSCHEM / "robia.sym")
    assert [name for name, _ in pins] == subckt_ports((ROOT / "spice" / "robia.spice").read_text(), "robia")
    assert dict(pins) == readme_pins()


def test_swapped_symbol_pins_are_caught(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    lines = (XSCHEM / "robia.sym").read_text().splitlines()
    boxes = [number for number, line in enumerate(lines) if line.startswith("B 5 ")]
    first, second = boxes[2], boxes[3]
    lines[first], lines[second] = lines[second], lines[first]
    (library / "robia.sym").write_text("\n".join(lines) + "\n")

    text = netlist(CASES / "robia_placed.sch", tmp_path, library)
    ports = subckt_ports((ROOT / "spice" / "robia.spice").read_text(), "robia")
    placed = instances(text, "robia")
    assert len(placed) == 1
    assert placed[0][1:-1] != ports
    assert sorted(placed[0][1:-1]) == sorted(ports)


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_symbol_pins_follow_the_netlist(cell, tmp_path):
    text = netlist(XSCHEM / f"{cell}.sch", tmp_path)
    ports = subckt_ports(text, cell, top_level=True)
    kinds = {name: PIN_KINDS[kind] for kind, name in re.findall(r"^\*\.(ipin|opin|iopin) (\S+)$", text, re.MULTILINE)}
    pins = symbol_pins(XSCHEM / f"{cell}.sym")
    assert [name for name, _ in pins] == ports
    assert dict(pins) == kinds


def test_garbled_symbol_fails(tmp_path):
    path = tmp_path / "robia.sym"
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\nB 5 -2.5 -2.5 2.5 2.5 {name=vdd}\n")
    with pytest.raises(AssertionError):
        symbol_pins(path)
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    with pytest.raises(AssertionError):
        symbol_pins(path)


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subckt_ports(".subckt robia_gain vss inp\n.ends\n", "robia")
