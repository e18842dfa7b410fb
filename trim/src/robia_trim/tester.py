import csv
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .bias import CODES as BIAS_CODES, BiasPlan, plan_bias
from .codes import OFFSET_LIMIT
from .errors import TrimError
from .offset import OffsetPlan, fit_gain, plan_offset

BIAS_COLUMNS = ("part", "bias_code", "ibias_ua")
OFFSET_COLUMNS = ("part", "bias_code", "offset_code", "vid_mv", "vod_mv")
RESULT_COLUMNS = ("part", "bias_code", "ibias_ua", "bias_error_pct", "bias_basis",
                  "offset_code", "offset_mv", "offset_basis", "gain",
                  "next_bias_codes", "next_offset_codes")

# plausible ranges: each is far wider than a working part needs and far narrower than a unit slip
IBIAS_UA = (1.0, 100.0)
VID_MV = 250.0
VOD_MV = 3800.0
GAIN = (-5.0, -3.0)

PART = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.:/+-]*", re.ASCII)
INTEGER = re.compile(r"[+-]?\d+", re.ASCII)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)


@dataclass(frozen=True)
class BiasData:
    part: str
    currents: dict


@dataclass(frozen=True)
class OffsetData:
    part: str
    bias_code: int
    offsets: dict
    gain_code: int
    gain_points: tuple


@dataclass(frozen=True)
class PartTrim:
    part: str
    bias: BiasPlan
    offset: OffsetPlan | None = None
    gain: float | None = None
    offset_input: float | None = None


class Rows:
    """Data rows of one tester file, each with its line number, after the header is checked."""

    def __init__(self, path, columns):
        self.path = Path(path)
        try:
            text = self.path.read_text(encoding="utf-8-sig")
        except FileNotFoundError:
            raise TrimError(f"{path}: no such file") from None
        except IsADirectoryError:
            raise TrimError(f"{path}: is a folder, not a file") from None
        except UnicodeDecodeError:
            raise TrimError(f"{path}: not a UTF-8 text file") from None
        except OSError as failure:
            raise TrimError(f"{path}: cannot be read ({failure.strerror})") from None

        lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                 if line.strip() and not line.lstrip().startswith("#")]
        if not lines:
            raise TrimError(f"{path}: empty file, expected the header '{','.join(columns)}'")

        number, header = lines[0]
        names = [name.strip() for name in next(csv.reader([header]))]
        if tuple(names) != columns:
            raise TrimError(f"{path} line {number}: header is '{header.strip()}', expected '{','.join(columns)}'")
        if len(lines) == 1:
            raise TrimError(f"{path}: no measurements under the header")

        self.columns = columns
        self.rows = []
        for number, line in lines[1:]:
            cells = [cell.strip() for cell in next(csv.reader([line]))]
            if len(cells) != len(columns):
                raise TrimError(f"{path} line {number}: {len(cells)} cells, expected {len(columns)} ({','.join(columns)})")
            self.rows.append((number, dict(zip(columns, cells))))

    def where(self, number):
        return f"{self.path} line {number}"

    def integer(self, number, row, column, low, high):
        cell = row[column]
        if not INTEGER.fullmatch(cell):
            raise TrimError(f"{self.where(number)}: {column} '{cell}' is not a whole number")
        value = int(cell)
        if not low <= value <= high:
            raise TrimError(f"{self.where(number)}: {column} {value} is outside {low}..{high}")
        return value

    def number(self, number, row, column):
        cell = row[column]
        if not NUMBER.fullmatch(cell):
            raise TrimError(f"{self.where(number)}: {column} '{cell}' is not a number")
        value = float(cell)
        if not math.isfinite(value):
            raise TrimError(f"{self.where(number)}: {column} '{cell}' is not finite")
        return value

    def part(self):
        names = {}
        for number, row in self.rows:
            name = row["part"]
            if not PART.fullmatch(name):
                raise TrimError(f"{self.where(number)}: part '{name}' must be letters, digits and _ . : / + -, "
                                "starting with a letter or digit")
            names.setdefault(name, number)
        if len(names) > 1:
            first, second = list(names)[:2]
            raise TrimError(f"{self.path}: holds more than one part ('{first}' and '{second}' on line {names[second]})")
        return next(iter(names))


def read_bias(path):
    """ibias_mon currents of one part, in amperes by bias code."""
    rows = Rows(path, BIAS_COLUMNS)
    part = rows.part()
    currents = {}
    for number, row in rows.rows:
        code = rows.integer(number, row, "bias_code", BIAS_CODES[0], BIAS_CODES[-1])
        if code in currents:
            raise TrimError(f"{rows.where(number)}: bias_code {code} is given twice")
        current = rows.number(number, row, "ibias_ua")
        if current <= 0:
            raise TrimError(f"{rows.where(number)}: ibias_ua {current:g} is not a positive current "
                            "(the current that ibias_mon sinks)")
        low, high = IBIAS_UA
        if not low <= current <= high:
            raise TrimError(f"{rows.where(number)}: ibias_ua {current:g} is outside {low:g} to {high:g} uA "
                            "(a current in another unit?)")
        currents[code] = current / 1e6
    return BiasData(part, currents)


def read_offset(path):
    """Output offsets of one part at vid_mv 0, in volts by offset code, and its gain step."""
    rows = Rows(path, OFFSET_COLUMNS)
    part = rows.part()

    bias_codes = {}
    points = {}
    for number, row in rows.rows:
        bias_code = rows.integer(number, row, "bias_code", BIAS_CODES[0], BIAS_CODES[-1])
        bias_codes.setdefault(bias_code, number)
        code = rows.integer(number, row, "offset_code", -OFFSET_LIMIT, OFFSET_LIMIT)
        vid = rows.number(number, row, "vid_mv")
        vod = rows.number(number, row, "vod_mv")
        if abs(vid) > VID_MV:
            raise TrimError(f"{rows.where(number)}: vid_mv {vid:g} is outside -{VID_MV:g} to {VID_MV:g} mV")
        if abs(vod) > VOD_MV:
            raise TrimError(f"{rows.where(number)}: vod_mv {vod:g} is outside -{VOD_MV:g} to {VOD_MV:g} mV "
                            "(a voltage in another unit?)")
        if (code, vid) in points:
            raise TrimError(f"{rows.where(number)}: offset_code {code} at vid_mv {vid:g} is given twice")
        points[(code, vid)] = (number, vod)

    if len(bias_codes) > 1:
        first, second = list(bias_codes)[:2]
        raise TrimError(f"{path}: taken at bias codes {first} and {second} (line {bias_codes[second]}), "
                        "one bias code expected")

    offsets = {code: vod / 1e3 for (code, vid), (number, vod) in points.items() if vid == 0}
    stepped = sorted({code for code, vid in points if vid != 0})
    if not stepped:
        raise TrimError(f"{path}: no gain step (a row at a non-zero vid_mv)")
    if len(stepped) > 1:
        raise TrimError(f"{path}: gain steps at offset codes {stepped[0]} and {stepped[1]}, one code expected")
    gain_code = stepped[0]
    gain_points = tuple(sorted((vid / 1e3, vod / 1e3) for (code, vid), (number, vod) in points.items()
                               if code == gain_code))
    if len(gain_points) < 2:
        raise TrimError(f"{path}: the gain step at offset code {gain_code} has one input voltage, "
                        "two expected (vid_mv 0 and another, for example)")
    if len(offsets) < 2:
        raise TrimError(f"{path}: offsets at vid_mv 0 are given at {len(offsets)} offset code, two at least expected")
    return OffsetData(part, next(iter(bias_codes)), offsets, gain_code, gain_points)


def trim_files(bias_path, offset_path=None):
    """Bias and offset codes of one part from its tester files, as robia-trim writes them."""
    bias_data = read_bias(bias_path)
    try:
        bias = plan_bias(list(bias_data.currents), list(bias_data.currents.values()))
    except TrimError as failure:
        raise TrimError(f"{bias_path}: {failure}") from None
    if offset_path is None:
        return PartTrim(bias_data.part, bias)

    offset_data = read_offset(offset_path)
    if offset_data.part != bias_data.part:
        raise TrimError(f"{offset_path}: part '{offset_data.part}', but {bias_path} holds part '{bias_data.part}'")
    if offset_data.bias_code != bias.code:
        raise TrimError(f"{offset_path}: taken at bias code {offset_data.bias_code}, "
                        f"but {bias_path} picks bias code {bias.code}")

    try:
        gain = fit_gain(*zip(*offset_data.gain_points))
        low, high = GAIN
        if not low <= gain <= high:
            shown = f"{gain:.3g}" if abs(gain) >= 1e-3 else "0"
            raise TrimError(f"gain {shown} at offset code {offset_data.gain_code} is outside "
                            f"{low:g} to {high:g} (vid is inp - inn, vod is outp - outn, both in mV)")
        offset = plan_offset(list(offset_data.offsets), list(offset_data.offsets.values()))
        if offset.slope <= 0:
            raise TrimError("output offset falls as the offset code rises "
                            "(a positive code, os_trim6 low, raises outp - outn)")
    except TrimError as failure:
        raise TrimError(f"{offset_path}: {failure}") from None
    return PartTrim(bias_data.part, bias, offset, gain, offset.offset / abs(gain))


def atomic_write(path, text):
    """Write text to path by a rename, so a failed write leaves no partial file."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w", newline="") as file:
            file.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def codes_cell(codes):
    return " ".join(str(code) for code in codes)


def write_result(path, trim):
    """One header line and one row: the picked codes, their residual errors and what to measure next."""
    cells = {"part": trim.part, "bias_code": trim.bias.code, "ibias_ua": f"{1e6 * trim.bias.current:.4f}",
             "bias_error_pct": f"{trim.bias.error_pct:.3f}",
             "bias_basis": "measured" if trim.bias.measured else "predicted",
             "next_bias_codes": codes_cell(trim.bias.next_codes)}
    if trim.offset is not None:
        cells |= {"offset_code": trim.offset.code, "offset_mv": f"{1e3 * trim.offset_input:.4f}",
                  "offset_basis": "measured" if trim.offset.measured else "predicted",
                  "gain": f"{trim.gain:.4f}", "next_offset_codes": codes_cell(trim.offset.next_codes)}
    row = [str(cells.get(column, "")) for column in RESULT_COLUMNS]
    atomic_write(path, ",".join(RESULT_COLUMNS) + "\n" + ",".join(row) + "\n")


def write_bias(path, part, currents, comment=None):
    """A bias file from ibias_mon currents in amperes by bias code, in the order given."""
    lines = [f"# {comment}"] if comment else []
    lines.append(",".join(BIAS_COLUMNS))
    lines += [f"{part},{code},{1e6 * current:.9g}" for code, current in currents.items()]
    atomic_write(path, "\n".join(lines) + "\n")


def write_offset(path, part, bias_code, rows, comment=None):
    """An offset file from (offset code, vid, vod) rows in volts, in the order given."""
    lines = [f"# {comment}"] if comment else []
    lines.append(",".join(OFFSET_COLUMNS))
    lines += [f"{part},{bias_code},{code},{1e3 * vid:.9g},{1e3 * vod:.9g}" for code, vid, vod in rows]
    atomic_write(path, "\n".join(lines) + "\n")
