#!/usr/bin/env python3
"""Writes a netlist with parallel identical transistors merged into one instance each.

python3 bench/merge_parallel.py IN OUT

Inside each subcircuit, transistor instances of the kit (sky130_fd_pr__*fet*) that share all four
nodes, the model and every parameter, and carry no multiplier of their own, form a group. Where every
parameter is a plain name=value, as in an extraction, drain and source may be exchanged, with the
areas and perimeters of each side going with its node (ad and pd with the drain, as and ps with the
source): the kit's transistors are symmetric, and interdigitated fingers alternate. The group
becomes its first instance, at that instance's place, with m=N and mult=N. ngspice's m makes the one
instance carry the current and charge of N, and the kit's models scale the mismatch of threshold,
their only mismatch term, by 1/sqrt(l*w*mult), which is the spread of the mean of N units. Every other
line is copied as it is. The simulator then expands and evaluates one instance where the drawing has
N, which is what makes the benches fast; the circuit is the same.
"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)
MULTIPLIER = re.compile(r"^(m|mult)=(\S+)$", re.IGNORECASE)
PLAIN = re.compile(r"^([a-z_]\w*)=([^'\"{}\s]+)$")
# per-side parameters, drain side then source side, in the same order
DRAIN_SIDE = ("ad", "pd", "nrd")
SOURCE_SIDE = ("as", "ps", "nrs")


class MergeError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, each as (joined text, original lines)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            joined, original = lines[-1]
            lines[-1] = (joined + " " + line[1:].strip(), original + [line])
        else:
            lines.append((line, [line]))
    return lines


def transistor_key(words):
    """(nodes, model, parameters) of an instance that may merge, or None."""
    if not words or words[0][0] not in "xX":
        return None
    models = [index for index, word in enumerate(words) if TRANSISTOR.match(word)]
    if not models:
        return None
    index = models[0]
    if index != 5:
        raise MergeError("transistor %s has %d nodes, not 4" % (words[0], index - 1))
    parameters = []
    for word in words[index + 1:]:
        multiplier = MULTIPLIER.match(word)
        if multiplier:
            if multiplier.group(2) != "1":
                return None
            continue
        parameters.append(word.lower())
    drain, gate, source, bulk = (word.lower() for word in words[1:5])
    model = words[index].lower()
    plain = dict(PLAIN.match(word).groups() for word in parameters if PLAIN.match(word))
    if len(plain) != len(parameters):
        return (drain, gate, source, bulk), model, tuple(parameters)
    sides = sorted([(drain,) + tuple(plain.pop(name, "") for name in DRAIN_SIDE),
                    (source,) + tuple(plain.pop(name, "") for name in SOURCE_SIDE)])
    return ("sides", tuple(sides), gate, bulk), model, tuple(sorted(plain.items()))


def merge(text):
    """The merged netlist and the count of instances it removed."""
    out = []
    removed = 0
    body = None
    for joined, original in logical_lines(text):
        words = joined.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if body is not None:
                raise MergeError("subcircuit %s opens inside another" % words[1])
            out.extend(original)
            body = []
            continue
        if head == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            merged, count = merge_body(body)
            out.extend(merged)
            removed += count
            out.extend(original)
            body = None
            continue
        if body is None:
            out.extend(original)
        else:
            body.append((joined, original))
    if body is not None:
        raise MergeError("a subcircuit is not closed")
    return "\n".join(out) + "\n", removed


def merge_body(body):
    groups = {}
    order = []
    for position, (joined, original) in enumerate(body):
        key = transistor_key(joined.split())
        if key is None:
            order.append((position, None))
            continue
        if key not in groups:
            groups[key] = []
            order.append((position, key))
        groups[key].append(joined.split())
    out = []
    removed = 0
    for position, key in order:
        if key is None:
            out.extend(body[position][1])
            continue
        members = groups[key]
        first = [word for word in members[0] if not MULTIPLIER.match(word)]
        count = len(members)
        out.append(" ".join(first + ["mult=%d" % count, "m=%d" % count]))
        removed += count - 1
    return out, removed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py IN OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        merged, removed = merge(source.read_text())
    except (MergeError, OSError) as error:
        sys.exit("merge_parallel: %s" % error)
    header = ("* generated by bench/merge_parallel.py from %s: %d parallel identical transistors merged "
              "into the first of their group, with m and mult\n" % (source.as_posix(), removed))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + merged)


if __name__ == "__main__":
    main()
