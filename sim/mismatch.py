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
