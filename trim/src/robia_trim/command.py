import argparse
import sys
from pathlib import Path

from .errors import TrimError
from .tester import trim_files, write_result

DESCRIPTION = """\
Picks the bias and offset trim codes of one ROBIA part from its tester files and writes
them, with their residual errors, to the result file. Given the bias file alone it picks
the bias code only. The result names the codes to measure in the next tester pass;
the search is closed when next_bias_codes and next_offset_codes are empty.
The file formats are in doc/trim.rst."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message} (see {self.prog} --help)", file=sys.stderr)
        sys.exit(2)


def parser():
    command = Parser(prog="robia-trim", description=DESCRIPTION,
                     formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("--bias", type=Path, required=True, metavar="CSV",
                         help="ibias_mon currents at the probed bias codes (part,bias_code,ibias_ua)")
    command.add_argument("--offset", type=Path, metavar="CSV",
                         help="output offsets at the probed offset codes with a gain step, "
                              "taken at the picked bias code (part,bias_code,offset_code,vid_mv,vod_mv)")
    command.add_argument("--out", type=Path, required=True, metavar="CSV",
                         help="result file, written only when every check passes")
    return command


def summary(trim):
    bias = trim.bias
    line = f"{trim.part}: bias code {bias.code}, {bias.error_pct:+.2f} % ({'measured' if bias.measured else 'predicted'})"
    if trim.offset is not None:
        offset = trim.offset
        line += (f", offset code {offset.code}, {1e3 * trim.offset_input:+.3f} mV at the input "
                 f"({'measured' if offset.measured else 'predicted'})")
    lines = [line]
    if bias.next_codes:
        lines.append(f"measure next: bias codes {' '.join(map(str, bias.next_codes))}")
    if trim.offset is not None and trim.offset.next_codes:
        lines.append(f"measure next: offset codes {' '.join(map(str, trim.offset.next_codes))}")
    return "\n".join(lines)


def main(argv=None):
    arguments = parser().parse_args(argv)
    inputs = [path for path in (arguments.bias, arguments.offset) if path is not None]
    try:
        if any(arguments.out.resolve() == path.resolve() for path in inputs):
            raise TrimError(f"{arguments.out}: the result file would overwrite a tester file")
        trim = trim_files(arguments.bias, arguments.offset)
        try:
            write_result(arguments.out, trim)
        except OSError as failure:
            raise TrimError(f"{arguments.out}: cannot be written ({failure.strerror})") from None
    except TrimError as failure:
        print(f"robia-trim: {failure}", file=sys.stderr)
        return 1
    print(summary(trim))
    return 0
