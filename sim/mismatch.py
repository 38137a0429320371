"""Mismatched netlists by instance"""

import ast
import dataclasses
import operator
import re
import zlib

import numpy as np

FINS = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.I)
SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkgt])(?!\w)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    header: str
    body: list
    footer: str


@dataclasses.dataclass
class Copies:
    """Renamed subcircuits, one for each instance path, and the top instance lines using them."""
    definitions: str
    instances: list
    names: dict
    devices: int


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            current = Subcircuit(words[1].lower(), line, [], "")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit: {line!r}")
            current.footer = line
            # Sign-off's netlist repeats a shared child before each cell that uses it
            if current.name in found and found[current.name] != current:
                raise NetlistError(f"subcircuit {current.name} is defined twice, differently")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def _cell_index(words):
    """Index of the subcircuit name in an instance line's words."""
    index = len(words) - 1
    while index > 0 and ("=" in words[index] or words[index].lower() == "params:"):
        index -= 1
    if index < 1:
        raise NetlistError(f"instance without a subcircuit name: {' '.join(words)}")
    return index


def instance_cell(line):
    words = line.split("$")[0].split()
    return words[_cell_index(words)].lower()


def _retarget(line, name):
    words = line.split("$")[0].split()
    words[_cell_index(words)] = name
    return " ".join(words)


def evaluate(text, scope):
    """Value of a parameter expression; None when it names a parameter of unknown value."""
    text = text.strip().strip("{}'\"").strip()
    text = SUFFIX.sub(lambda match: repr(float(match.group(1)) * SCALE[match.group(2).lower()]), text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if scope.get(node.id.lower()) is None:
                raise KeyError(node.id)
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ValueError(text)

    try:
        return value(ast.parse(text, mode="eval").body)
    except (SyntaxError, KeyError, ValueError, ZeroDivisionError):
        return None


def fins_of(body, scope):
    """Fin count of one device line, which must come to a whole number of at least 1."""
    found = FINS.search(body)
    fins = evaluate(found.group(1), scope) if found else None
    if fins is None or fins < 1 or abs(fins - round(fins)) > 1e-9:
        raise NetlistError(f"device without a whole-number nfin: {body.strip()}")
    return int(round(fins))


def draw(body, sigma, rng, scope):
    """delvtrand of sigma / sqrt(nfin) for one device line."""
    if re.search(r"\bdelvtrand\b", body, re.I):
        raise NetlistError(f"device already carries a delvtrand: {body.strip()}")
    return rng.normal(0.0, sigma / np.sqrt(fins_of(body, scope)))


def assignments(text, scope):
    """Parameters set on a line, each evaluated in scope."""
    return {name.lower(): evaluate(value, scope) for name, value in ASSIGNMENT.findall(text)}


def copy_name(cell, seed, path):
    return f"{cell}_m{seed}_{path.replace('.', '_')}"


def generator(seed, path):
    """Random draws fixed by the seed and the instance path alone."""
    return np.random.default_rng([seed, zlib.crc32(path.encode())])


def instance_copies(text, instances, seed, sigma, shared=None):
    """Copy every subcircuit below the given top instances once per instance path.

    Each copy is renamed but keeps its instance names, so node paths such as
    xlane.xrep.ck0 stay as in the deck as drawn. Cells named in shared are not
    copied; every instance of one takes the subcircuit named there, whose text
    the caller supplies.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise NetlistError(f"seed must be a whole number of at least 1, not {seed!r}")
    library = subcircuits(text)
    shared = {key.lower(): value for key, value in (shared or {}).items()}
    definitions, names = [], {}
    devices = 0

    def copy(cell, path, given):
        nonlocal devices
        if cell not in library:
            raise NetlistError(f"{path}: no subcircuit {cell} in the netlist")
        subcircuit = library[cell]
        name = copy_name(cell, seed, path)
        rng = generator(seed, path)

        # Parameters: defaults, then the instance's, then local ones
        header = subcircuit.header.split("$")[0]
        defaults = re.split(r"\bparams:", header, flags=re.I)
        scope = assignments(defaults[1], {}) if len(defaults) > 1 else {}
        scope.update(given)
        lines = [re.sub(rf"^(\.subckt\s+){re.escape(subcircuit.name)}\b", rf"\g<1>{name}",
                        subcircuit.header, flags=re.I)]
        for line in subcircuit.body:
            kind = line.lstrip()[:1].lower()
            if kind == "n":
                body = line.split("$")[0].rstrip()
                lines.append(f"{body} delvtrand={draw(body, sigma, rng, scope):.6e}")
                devices += 1
            elif kind == "m":
                raise NetlistError(f"{path}: MOSFET card outside the kit's N devices: {line.strip()}")
            elif kind == "x":
                lines.append(_retarget(line, child(line, path, scope)))
            elif line.split()[:1] and line.split()[0].lower() == ".param":
                scope.update(assignments(line.split("$")[0].split(None, 1)[1], scope))
                lines.append(line)
            else:
                lines.append(line)
        lines.append(re.sub(rf"^(\.ends\s+){re.escape(subcircuit.name)}\b", rf"\g<1>{name}",
                            subcircuit.footer, flags=re.I))
        definitions.append("\n".join(lines))
        names[path] = name
        return name

    def child(line, parent, scope):
        cell = instance_cell(line)
        if cell in shared:
            return shared[cell]
        words = line.split("$")[0].split()
        given = assignments(" ".join(words[_cell_index(words) + 1:]), scope)
        instance = words[0].lower()
        return copy(cell, f"{parent}.{instance}" if parent else instance, given)

    top = []
    for line in instances:
        if line.lstrip()[:1].lower() != "x":
            raise NetlistError(f"not an instance line: {line!r}")
        top.append(_retarget(line, child(line, "", {})))
    return Copies("\n".join(reversed(definitions)) + "\n", top, names, devices)


# Clock-pin loads of a flop cell

RAILS = ("vdd", "vss")
DEVICE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)
DELVT = re.compile(r"\s*\bdelvtrand\s*=\s*(\S+)", re.I)


def static_levels(devices, clocks, known):
    """Logic level of every data net, with the clocks running and the inputs held.

    An inverter device (source on a rail, gate on a data net) sets its drain to the inverse of
    its gate. A pass device (gate on a clock net) leaves its two ends at one level.
    """
    levels = dict(known)
    changed = True
    while changed:
        changed = False
        for _, drain, gate, source, _, _, _ in devices:
            if gate in clocks:
                ends = [net for net in (drain, source) if net not in RAILS]
                for one, other in ((drain, source), (source, drain)):
                    if one in levels and other not in levels and other in ends:
                        levels[other] = levels[one]
                        changed = True
            elif source in RAILS and gate in levels and drain not in levels and drain not in RAILS:
                levels[drain] = 1 - levels[gate]
                changed = True
    return levels


def clock_load(text, inputs, clock_ports):
    """A flop cell cut down to what its clock pins see while its data inputs are held.

    The clock inverters are kept as drawn. Every pass device on their outputs sits with both
    ends at one static level, so it only loads its clock net as a gate. Those devices are
    merged, for each clock net, model, channel length and rail, into one device of their summed
    fins with both ends on that rail and the fin-weighted mean of their delvtrand. Every other
    device and the wire loads of data nets are left out.
    """
    lines = logical_lines(text)
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    footer = next(line for line in lines if line.lower().startswith(".ends"))
    devices = []
    for line in lines:
        if line[:1] and line[0] in "Nn":
            body = line.split("$")[0].rstrip()
            found = DEVICE.match(body)
            if not found:
                raise NetlistError(f"unreadable device line: {line.strip()}")
            name, drain, gate, source, bulk, model, rest = found.groups()
            devices.append((name, drain.lower(), gate.lower(), source.lower(), bulk.lower(),
                            model.lower(), rest))

    # Find the clock nets through the clock inverters, each a pair across the rails
    clocks = {port.lower() for port in clock_ports}
    inverters = []
    growing = True
    while growing:
        growing = False
        for device in devices:
            _, drain, gate, source, _, _, _ = device
            if gate not in clocks or source not in RAILS or device in inverters:
                continue
            partner = [other for other in devices if other[1:3] == (drain, gate) and other[3] in RAILS
                       and other[3] != source]
            if not partner:
                continue
            inverters.append(device)
            if drain not in clocks:
                clocks.add(drain)
                growing = True
    internal = clocks - {port.lower() for port in clock_ports}
    if not internal:
        raise NetlistError("no clock inverter found on the clock pins")

    # Merge the pass devices by clock net and rail
    levels = static_levels(devices, clocks, {net.lower(): level for net, level in inputs.items()})
    groups = {}
    for name, drain, gate, source, bulk, model, rest in devices:
        if gate not in clocks or (name, drain, gate, source, bulk, model, rest) in inverters:
            continue
        ends = {levels.get(net) if net not in RAILS else RAILS.index(net) ^ 1 for net in (drain, source)}
        if len(ends) != 1 or None in ends:
            raise NetlistError(f"pass device {name} has no single static level at its ends")
        rail = "vdd" if ends.pop() else "vss"
        length = re.search(r"\bl\s*=\s*(\S+)", rest, re.I)
        fins = fins_of(rest, {})
        shift = DELVT.search(rest)
        key = (gate, bulk, model, length.group(1) if length else "", rail)
        total, weighted = groups.get(key, (0, 0.0))
        groups[key] = (total + fins, weighted + fins * (float(shift.group(1)) if shift else 0.0))

    kept = [header, "* clock inverters as drawn"]
    for name, drain, gate, source, bulk, model, rest in inverters:
        kept.append(f"{name} {drain} {gate} {source} {bulk} {model}{rest}")
    kept.append("* pass devices of each clock net, merged on their static rail")
    for index, ((gate, bulk, model, length, rail), (fins, weighted)) in enumerate(sorted(groups.items())):
        shift = f" delvtrand={weighted / fins:.6e}" if weighted else ""
        size = f" l={length}" if length else ""
        kept.append(f"Nload{index} {rail} {gate} {rail} {bulk} {model}{size} nfin={fins}{shift}")
    for line in lines:
        words = line.split()
        if words and line[0] in "Cc" and len(words) > 2 and words[1].lower() in internal:
            kept.append(line)
    kept.append(footer)
    return "\n".join(kept) + "\n"


# Idle cells cut down to their output drivers

def flattened(library, cell):
    """Device and capacitor lines of one subcircuit with its children inlined as instance_node."""
    subcircuit = library[cell]
    ports = subcircuit.header.split("$")[0].split()
    ports = [word.lower() for word in ports[2:] if "=" not in word and word.lower() != "params:"]
    lines = []
    for line in subcircuit.body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            child = library[instance_cell(line)]
            child_ports = child.header.split("$")[0].split()
            child_ports = [word.lower() for word in child_ports[2:] if "=" not in word and word.lower() != "params:"]
            nets = [word.lower() for word in words[1:_cell_index(words)]]
            if len(nets) != len(child_ports):
                raise NetlistError(f"{words[0]} gives {len(nets)} nets to {child.name}'s {len(child_ports)} ports")
            mapping = dict(zip(child_ports, nets))
            prefix = words[0].lower()
            for child_line in child.body:
                child_words = child_line.split("$")[0].split()
                if not child_words or child_words[0][0] not in "NnCc":
                    continue
                count = 5 if child_words[0][0] in "Nn" else 3
                renamed = [f"{child_words[0]}_{prefix}"]
                for net in child_words[1:count]:
                    net = net.lower()
                    renamed.append(mapping.get(net) or (net if net in RAILS else f"{prefix}.{net}"))
                lines.append(" ".join(renamed + child_words[count:]))
        elif words[0][0] in "NnCc":
            lines.append(" ".join(words))
    return ports, lines


def idle_drivers(library, cell, levels, keep, bias, vdd):
    """An idle cell cut down to its output drivers, with their inputs on the rails.

    levels gives the voltage of every net of the cell while it idles. Devices whose names match
    keep stay as drawn. Their gates driven from outside them are tied to the rail that the net
    idles at. Every other device with its gate on a bias net must sit with both ends on one
    rail, so it only loads that net as a gate, and these are merged by bias net, model, length
    and rail into one device of their summed fins and fin-weighted mean delvtrand. The rest, and
    the wire loads of the nets left out, are dropped.
    """
    ports, lines = flattened(library, cell)
    kept, others, capacitors = [], [], []
    for line in lines:
        if line[0] in "Cc":
            capacitors.append(line)
            continue
        found = DEVICE.match(line)
        if not found:
            raise NetlistError(f"unreadable device line: {line}")
        (kept if re.search(keep, found.group(1)) else others).append(found.groups())
    if not kept:
        raise NetlistError(f"no device of {cell} matches {keep!r}")

    def rail(net):
        if net in RAILS:
            return net
        if net not in levels:
            raise NetlistError(f"no idle level for net {net} of {cell}")
        if min(abs(levels[net]), abs(vdd - levels[net])) > vdd / 4:
            raise NetlistError(f"net {net} of {cell} idles at {levels[net]:.3f} V, on neither rail")
        return "vdd" if levels[net] > vdd / 2 else "vss"

    # Tie the kept devices' outside inputs to their idle rails
    channel = {net for device in kept for net in (device[1], device[3])}
    nets = set(channel)
    text = [library[cell].header, "* output drivers as drawn, their inputs held at their idle levels"]
    for name, drain, gate, source, bulk, model, rest in kept:
        if gate not in channel and gate not in ports:
            gate = rail(gate)
        nets.add(gate)
        text.append(f"{name} {drain} {gate} {source} {bulk} {model}{rest}")

    # Merge the gates on the bias nets
    groups = {}
    for name, drain, gate, source, bulk, model, rest in others:
        if gate not in bias:
            continue
        ends = {rail(drain), rail(source)}
        if len(ends) != 1:
            raise NetlistError(f"{name} of {cell} has its ends on both rails")
        length = re.search(r"\bl\s*=\s*(\S+)", rest, re.I)
        shift = DELVT.search(rest)
        fins = fins_of(rest, {})
        key = (gate, bulk, model, length.group(1) if length else "", ends.pop())
        total, weighted = groups.get(key, (0, 0.0))
        groups[key] = (total + fins, weighted + fins * (float(shift.group(1)) if shift else 0.0))
    text.append("* gates on the bias lines, merged on their idle rail")
    for index, ((gate, bulk, model, length, end), (fins, weighted)) in enumerate(sorted(groups.items())):
        shift = f" delvtrand={weighted / fins:.6e}" if weighted else ""
        size = f" l={length}" if length else ""
        text.append(f"Nbias{index} {end} {gate} {end} {bulk} {model}{size} nfin={fins}{shift}")
    text += [line for line in capacitors if line.split()[1].lower() in nets]
    text.append(library[cell].footer)
    return "\n".join(text) + "\n"
