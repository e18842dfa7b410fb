"""Reading the project's SPICE subcircuits, as far as the benches need."""

import shlex

MOS_PREFIX = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Map each subcircuit name to (ports, instances), instances as (name, nets, cell, parameters)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        try:
            words = shlex.split(line.lower())
        except ValueError as error:
            raise NetlistError("cannot split %r: %s" % (line, error))
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError("subcircuit %s opened inside %s" % (words[1], current))
            if len(words) < 2:
                raise NetlistError("subcircuit without a name: %r" % line)
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            subckts[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise NetlistError("instance without nets or cell: %r" % line)
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            subckts[current][1].append((head, nodes[:-1], nodes[-1], parameters))
    if current is not None:
        raise NetlistError("subcircuit %s is never closed" % current)
    return subckts


def mos_devices(subckts, top, path, parameters=False):
    """Every kit MOS below top, as (ngspice path, model, {terminal: top-level net}).

    With parameters, each also carries its instance parameters, as written.
    """
    found = []

    def walk(cell, prefix, netmap):
        if cell not in subckts:
            raise NetlistError("cell %s is not defined" % cell)
        ports, instances = subckts[cell]
        for name, nets, child, values in instances:
            resolved = [netmap.get(net, prefix + "." + net) for net in nets]
            if child.startswith(MOS_PREFIX):
                if len(resolved) != 4:
                    raise NetlistError("%s.%s has %d terminals" % (prefix, name, len(resolved)))
                terminals = dict(zip(("d", "g", "s", "b"), resolved))
                device = ("%s.%s" % (prefix, name), child, terminals)
                found.append(device + (values,) if parameters else device)
            elif child.startswith("sky130_fd_pr__"):
                continue
            else:
                child_ports = subckts.get(child, (None,))[0]
                if child_ports is None:
                    raise NetlistError("cell %s is not defined" % child)
                if len(child_ports) != len(resolved):
                    raise NetlistError("%s.%s connects %d nets to %d ports of %s"
                                       % (prefix, name, len(resolved), len(child_ports), child))
                walk(child, "%s.%s" % (prefix, name), dict(zip(child_ports, resolved)))

    walk(top, path, {})
    return found


def mos_size(parameters):
    """W/L times the instance multiplier m; W is the total over the fingers, as the kit takes it."""
    try:
        width = float(parameters["w"])
        length = float(parameters["l"])
        multiplier = float(parameters.get("m", "1"))
    except KeyError as error:
        raise NetlistError("transistor without %s" % error)
    except ValueError as error:
        raise NetlistError("size that is not a plain number: %s" % error)
    if width <= 0 or length <= 0 or multiplier <= 0:
        raise NetlistError("size that is not positive: w=%g l=%g m=%g" % (width, length, multiplier))
    return width / length * multiplier


def levels_needed(netlist_text, levels, root):
    """The hand-written levels, less those whose every subcircuit the netlist already holds (a drawn core)."""
    defined = set(parse_subckts(netlist_text))
    return [level for level in levels if not set(parse_subckts((root / level).read_text())) <= defined]
