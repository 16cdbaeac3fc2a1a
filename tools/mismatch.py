#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py  Flat netlists with seeded threshold mismatch
# ----------------------------------------------------------------------------
"""Expand subcircuit instances to their devices and give each a delvtrand.

The threshold offset of a device has a sigma of 15 mV for one fin divided by
the square root of its fin count. Values are drawn from numpy's PCG64 with a
fixed seed, one a device, in the order of expansion.
"""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import netlist  # noqa: E402

SIGMA_ONE_FIN = 15e-3             # V
SEPARATOR     = "."
GROUNDS       = {"0", "gnd", "gnd!"}
PASSIVES      = {"r", "c", "l"}
SCALES        = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                 "p": 1e-12, "f": 1e-15}


class MismatchError(Exception):
    pass


# ---------------------------------------------------------------- library
@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)


def _assignments(words, where):
    """{name: text} of the name=value words, which must all be of that form."""
    found = {}
    for word in words:
        if "=" not in word:
            raise MismatchError(f"{word!r} is not name=value in {where}")
        name, value = word.split("=", 1)
        if not name or not value:
            raise MismatchError(f"{word!r} is not name=value in {where}")
        found[name.lower()] = value
    return found


def _joined_assignments(line):
    """The line's words with spaces around '=' and inside quotes or braces removed."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if quoted or depth:
        raise MismatchError(f"unbalanced quote or brace: {line!r}")
    if current:
        words.append(current)
    return words


def parse_library(text, library=None):
    """Add every .subckt of a netlist text to library, {lower name: Subckt}."""
    library = {} if library is None else library
    current = None
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise MismatchError(str(error)) from None
    for line in lines:
        words = _joined_assignments(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise MismatchError(f"unnamed .subckt: {line!r}")
            rest = [word for word in words[2:] if word.lower() != "params:"]
            ports = [word for word in rest if "=" not in word]
            defaults = _assignments([word for word in rest if "=" in word], words[1])
            current = Subckt(words[1], ports, defaults)
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends with no .subckt")
            if current.name.lower() in library:
                raise MismatchError(f"subcircuit {current.name} is defined twice")
            library[current.name.lower()] = current
            current = None
        elif current is not None:
            current.elements.append(words)
    if current is not None:
        raise MismatchError(f".subckt {current.name} has no .ends")
    return library


def read_library(paths):
    library = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MismatchError(f"missing netlist {path}")
        parse_library(path.read_text(), library)
    return library


# ---------------------------------------------------------------- expressions
_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     re.IGNORECASE)
_NAME = re.compile(r"\b[a-z_]\w*\b", re.IGNORECASE)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def _bare(text):
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ("{", "}")):
        text = text[1:-1]
    return text


def substitute(text, params):
    """The expression with each name in params replaced by its value.

    Names that are not in params (corner parameters such as rspread) stay.
    """
    body = _bare(text)
    replaced = _NAME.sub(lambda match: f"({params[match.group(0).lower()]!r})"
                         if match.group(0).lower() in params else match.group(0), body)
    if replaced == body and _NUMBER.fullmatch(body):
        return body
    return f"'{replaced}'"


def evaluate(text, params):
    """The number of an expression of SPICE numbers and names in params."""
    body = _bare(text)

    def number(match):
        return repr(float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0))

    names = [name for name in _NAME.findall(_NUMBER.sub("", body))]
    unknown = [name for name in names if name.lower() not in params]
    if unknown:
        raise MismatchError(f"{text!r} uses {', '.join(unknown)}, which has no value here")
    python = _NUMBER.sub(number, body)
    python = _NAME.sub(lambda match: repr(float(params[match.group(0).lower()])), python)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise MismatchError(f"{text!r} is not an arithmetic expression")

    try:
        value = walk(ast.parse(python.replace("^", "**"), mode="eval"))
    except (SyntaxError, ZeroDivisionError, OverflowError) as error:
        raise MismatchError(f"{text!r} does not evaluate: {error}") from None
    if not math.isfinite(value):
        raise MismatchError(f"{text!r} is not finite")
    return value


# ---------------------------------------------------------------- expansion
@dataclass
class Device:
    name: str
    nfin: int
    text: str


@dataclass
class Flat:
    devices: list = field(default_factory=list)
    others: list = field(default_factory=list)


def _node(node, path, ports):
    if node.lower() in GROUNDS:
        return node
    if node.lower() in ports:
        return ports[node.lower()]
    return SEPARATOR.join(path + [node])


def _element_name(name, path):
    """An element name with the same first letter, unique through its path."""
    return name[0] + SEPARATOR.join(path + [name[1:]]) if path else name


def _expand(words, path, ports, params, library, flat, stack):
    where = f"{SEPARATOR.join(path) or 'top'}: {' '.join(words)}"
    letter = words[0][0].lower()

    # subcircuit call
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MismatchError(f"subcircuit call with no nodes in {where}")
        target = plain[-1].lower()
        if target not in library:
            raise MismatchError(f"no subcircuit {plain[-1]} for {where}")
        subckt = library[target]
        nodes = plain[:-1]
        if len(nodes) != len(subckt.ports):
            raise MismatchError(f"{len(nodes)} nodes for the {len(subckt.ports)} ports of "
                                f"{subckt.name} in {where}")
        if target in stack:
            raise MismatchError(f"{subckt.name} instantiates itself in {where}")
        given = _assignments([word for word in words[1:] if "=" in word], where)
        unknown = set(given) - set(subckt.defaults)
        if unknown:
            raise MismatchError(f"{subckt.name} has no parameter {', '.join(sorted(unknown))} "
                                f"in {where}")
        inner = {}
        for name, text in subckt.defaults.items():
            inner[name] = evaluate(text, {})
        for name, text in given.items():
            inner[name] = evaluate(text, params)
        mapping = {port.lower(): _node(node, path, ports)
                   for port, node in zip(subckt.ports, nodes)}
        for element in subckt.elements:
            _expand(element, path + [words[0]], mapping, inner, library, flat, stack | {target})
        return

    # device
    if letter == "n":
        if len(words) < 6:
            raise MismatchError(f"device with too few fields in {where}")
        nodes = [_node(node, path, ports) for node in words[1:5]]
        model = words[5]
        settings = _assignments(words[6:], where)
        if "delvtrand" in settings:
            raise MismatchError(f"device already carries delvtrand in {where}")
        if "nfin" not in settings:
            raise MismatchError(f"device without nfin in {where}")
        nfin = evaluate(settings["nfin"], params)
        if nfin < 1 or abs(nfin - round(nfin)) > 1e-9:
            raise MismatchError(f"nfin {nfin} is not a whole count in {where}")
        settings["nfin"] = str(int(round(nfin)))
        rest = " ".join(f"{name}={value if name == 'nfin' else substitute(value, params)}"
                        for name, value in settings.items())
        name = _element_name(words[0], path)
        flat.devices.append(Device(name, int(round(nfin)), f"{name} {' '.join(nodes)} {model} {rest}"))
        return

    # ideal passive
    if letter in PASSIVES:
        if len(words) < 4 or any("=" in word for word in words[1:4]):
            raise MismatchError(f"passive without two nodes and a value in {where}")
        nodes = [_node(node, path, ports) for node in words[1:3]]
        settings = _assignments(words[4:], where)
        rest = "".join(f" {name}={substitute(value, params)}" for name, value in settings.items())
        flat.others.append(f"{_element_name(words[0], path)} {' '.join(nodes)} "
                           f"{substitute(words[3], params)}{rest}")
        return

    raise MismatchError(f"unparsed line in {where}")


def flatten(top_lines, library):
    """Devices and passives of the top instance lines, expanded in order."""
    flat = Flat()
    for line in top_lines:
        words = _joined_assignments(line)
        if not words or words[0][0].lower() != "x":
            raise MismatchError(f"a top line must be a subcircuit call: {line!r}")
        _expand(words, [], {}, {}, library, flat, frozenset())
    if not flat.devices:
        raise MismatchError("the top instances hold no device")
    return flat


# ---------------------------------------------------------------- offsets
def sigmas(devices, sigma_one_fin=SIGMA_ONE_FIN):
    return np.array([sigma_one_fin / math.sqrt(device.nfin) for device in devices])


def draw(devices, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """delvtrand (V) of each device, in device order, from PCG64(seed)."""
    if int(seed) != seed or seed < 0:
        raise MismatchError(f"seed {seed} is not a whole number of zero or more")
    generator = np.random.Generator(np.random.PCG64(int(seed)))
    return generator.standard_normal(len(devices)) * sigmas(devices, sigma_one_fin)


def one_fin_sigma(devices, values):
    """Sample sigma of the offsets scaled to one fin (V)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(devices),) or len(devices) < 2:
        raise MismatchError("one offset a device, and at least two devices, are needed")
    scaled = values * np.sqrt([device.nfin for device in devices])
    return float(np.std(scaled, ddof=1))


def netlist_text(flat, values, title, subckt=None, ports=()):
    """The flat netlist, optionally wrapped as one .subckt with the given ports."""
    if len(values) != len(flat.devices):
        raise MismatchError(f"{len(values)} offsets for {len(flat.devices)} devices")
    lines = [f"* {title}"]
    if subckt:
        lines.append(f".subckt {subckt} {' '.join(ports)}")
    lines += [f"{device.text} delvtrand={value:.6e}" for device, value in zip(flat.devices, values)]
    lines += flat.others
    if subckt:
        lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- groups
def _owner(name, instances):
    body = name[1:]
    owners = [instance for instance in instances if body.startswith(instance + SEPARATOR)]
    return owners[0] if len(owners) == 1 else None


def grouped_text(flat, values, groups, title):
    """The flat netlist as one .subckt for each group of top instances.

    groups is a list of (subckt name, top instance names, ports). A top-level
    net that is not a port stays local to its group and may not appear in
    another group. Every device and passive must fall in exactly one group,
    and each device keeps its offset, so that a group can be instantiated
    several times with the same mismatch.
    """
    if len(values) != len(flat.devices):
        raise MismatchError(f"{len(values)} offsets for {len(flat.devices)} devices")
    elements = [(device.name, f"{device.text} delvtrand={value:.6e}", device.text.split()[1:5])
                for device, value in zip(flat.devices, values)]
    elements += [(text.split()[0], text, text.split()[1:3]) for text in flat.others]

    # owner of each element
    named = {}
    for subckt, instances, ports in groups:
        for instance in instances:
            if instance in named:
                raise MismatchError(f"top instance {instance} is in two groups")
            named[instance] = subckt
    bodies = {subckt: [] for subckt, _, _ in groups}
    local = {}
    port_sets = {subckt: {port.lower() for port in ports} for subckt, _, ports in groups}
    for name, text, nodes in elements:
        owner = _owner(name, list(named))
        if owner is None:
            raise MismatchError(f"{name} belongs to no group")
        subckt = named[owner]
        bodies[subckt].append(text)
        for node in nodes:
            inside = any(node.startswith(instance + SEPARATOR)
                         for instance, group in named.items() if group == subckt)
            if inside or node.lower() in GROUNDS or node.lower() in port_sets[subckt]:
                continue
            if local.setdefault(node.lower(), subckt) != subckt:
                raise MismatchError(f"net {node} is local to {local[node.lower()]} and {subckt}; "
                                    "make it a port of both")

    lines = [f"* {title}"]
    for subckt, _, ports in groups:
        if not bodies[subckt]:
            raise MismatchError(f"group {subckt} holds no element")
        lines.append(f".subckt {subckt} {' '.join(ports)}")
        lines += bodies[subckt]
        lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the lane's DAC
def lane_weights(lane_path, slice_path, slices=6):
    """Weight of the DAC cell in each slice of tx_lane, slice 0 first."""
    library = read_library([lane_path, slice_path])
    if "tx_lane" not in library or "slice" not in library:
        raise MismatchError("tx_lane or slice is missing from the lane netlists")
    cells = [words for words in library["slice"].elements
             if words[0][0].lower() == "x" and _target(words) == "dac_cell"]
    if len(cells) != 1:
        raise MismatchError(f"slice holds {len(cells)} dac_cell instances, not one")
    cell_weight = dict(word.split("=", 1) for word in cells[0][1:] if "=" in word).get("weight", "1")

    instances = [words for words in library["tx_lane"].elements
                 if words[0][0].lower() == "x" and _target(words) == "slice"]
    biases = [words for words in library["tx_lane"].elements
              if words[0][0].lower() == "x" and _target(words) == "dac_bias"]
    if len(instances) != slices or len(biases) != 1:
        raise MismatchError(f"tx_lane holds {len(instances)} slices and {len(biases)} DAC biases, "
                            f"not {slices} and 1")
    weights = []
    for index, words in enumerate(instances):
        if words[0].lower() != f"xslice{index}":
            raise MismatchError(f"slice {index} of tx_lane is named {words[0]}")
        params = dict(library["slice"].defaults)
        params.update({name.lower(): value for name, value in
                       (word.split("=", 1) for word in words[1:] if "=" in word)})
        numbers = {name: evaluate(value, {}) for name, value in params.items()}
        weight = evaluate(cell_weight, numbers)
        if weight != int(weight) or weight < 1:
            raise MismatchError(f"slice {index} gives its DAC cell a weight of {weight}")
        weights.append(int(weight))
    return weights


def _target(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("seed", type=int)
    parser.add_argument("top", help="file of top instance lines")
    parser.add_argument("netlists", nargs="+", help="files that define the subcircuits")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        library = read_library(args.netlists)
        top = Path(args.top)
        if not top.is_file():
            raise MismatchError(f"missing top file {top}")
        flat = flatten(netlist.logical_lines(top.read_text()), library)
        values = draw(flat.devices, args.seed)
        text = netlist_text(flat, values, f"seed {args.seed}, {len(flat.devices)} devices")
    except (MismatchError, netlist.NetlistError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
