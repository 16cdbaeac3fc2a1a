#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist.py  Leaf netlisting and wire-load annotation
# ----------------------------------------------------------------------------
"""Netlist an xschem leaf cell, or annotate a hand-written SPICE file.

Every local net of every subcircuit gets a capacitor of cwire*cspread to
ground. Ports are left alone, because they are local nets of the level above.
Every device gets its source and drain junction areas and perimeters.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"
WIRE_VALUE = "'cwire*cspread'"
GROUNDS = {"0", "gnd", "gnd!"}

# junction geometry from the kit's pitches
FIN_PITCH  = 27e-9                # fpitch of the device cards
DIFFUSION  = 34e-9                # between two gates: 54 nm pitch less a 20 nm gate
JUNCTIONS  = ("asej", "adej", "psej", "pdej")

# element letter -> fixed node count (X is handled apart)
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2,
              "e": 4, "g": 4, "f": 2, "h": 2, "n": 4, "m": 4, "q": 3,
              "t": 4, "s": 4, "w": 2}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def logical_lines(text):
    """Join '+' continuation lines; drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element_nodes(line):
    """The nodes of one element line."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"subcircuit call with no nodes: {line!r}")
        return plain[:-1]
    if letter == "k":
        return []
    if letter not in NODE_COUNT:
        raise NetlistError(f"element kind {letter!r} is not annotated: {line!r}")
    count = NODE_COUNT[letter]
    if letter in "eg" and len(words) > 3 and words[3].lower().startswith(("value", "vol", "cur")):
        count = 2
    nodes = words[1:1 + count]
    if len(nodes) < count or any("=" in node for node in nodes):
        raise NetlistError(f"element with too few nodes: {line!r}")
    return nodes


def subcircuits(text):
    """[(name, ports, [element lines])] of every .subckt block."""
    blocks, current = [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            blocks.append(current)
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return blocks


def local_nets(ports, elements):
    """Nets used inside a subcircuit that are neither ports nor ground, in order."""
    outside = {port.lower() for port in ports} | GROUNDS
    found = {}
    for line in elements:
        for node in element_nodes(line):
            if node.lower() not in outside:
                found.setdefault(node.lower(), node)
    return list(found.values())


# ---------------------------------------------------------------- junction areas
def device_fields(line):
    """(name, drain, gate, source, bulk, model, nfin) of a FinFET instance line."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"device with too few nodes: {line!r}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"device word {word!r} is not a parameter: {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    taken = [key for key in JUNCTIONS if key in params]
    if taken:
        raise NetlistError(f"device already carries {', '.join(taken)}: {line!r}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"device multiplier is not supported: {line!r}")
    if "nfin" not in params:
        raise NetlistError(f"device with no nfin: {line!r}")
    fins = params["nfin"].strip("'\"{}")
    if re.fullmatch(r"\d+", fins):
        fins = int(fins)
        if fins < 1:
            raise NetlistError(f"device with {fins} fins: {line!r}")
    elif not re.fullmatch(r"[\w.*+\-/() ]+", fins):
        raise NetlistError(f"device nfin {params['nfin']!r} is not a number or expression: {line!r}")
    model = words[5].lower()
    if not model.startswith(("nmos", "pmos")):
        raise NetlistError(f"device model {words[5]!r} is neither nmos nor pmos: {line!r}")
    return words[0], words[1], words[2], words[3], words[4], model[:4], fins


def shared_nets(devices, ports):
    """Local nets where the schematic draws a stack: two diffusions of one polarity in series.

    Such a net joins exactly two source or drain terminals, of two devices of
    the same polarity that are not in parallel, so their diffusion is one
    region between two gates.
    """
    outside = {port.lower() for port in ports} | GROUNDS
    terminals = {}
    for index, (_, drain, _, source, _, polarity, _) in enumerate(devices):
        for net, other in ((drain, source), (source, drain)):
            terminals.setdefault(net.lower(), []).append((index, polarity, other.lower()))
    shared = set()
    for net, joined in terminals.items():
        if net in outside or len(joined) != 2:
            continue
        (first, polarity_a, other_a), (second, polarity_b, other_b) = joined
        if first != second and polarity_a == polarity_b and other_a != other_b:
            shared.add(net)
    return shared


def junction(fins, shared):
    """(area m2, perimeter m) of one source or drain; half of the region where it is shared.

    A whole fin count gives numbers, and an nfin expression of the
    subcircuit's parameters gives expressions.
    """
    share = 0.5 if shared else 1.0
    if isinstance(fins, int):
        width = fins * FIN_PITCH
        return (f"{share * width * DIFFUSION:.4e}",
                f"{share * 2 * (width + DIFFUSION):.4e}")
    return (f"'({fins})*{share * FIN_PITCH * DIFFUSION:.4e}'",
            f"'({fins})*{share * 2 * FIN_PITCH:.4e}+{share * 2 * DIFFUSION:.4e}'")


def junction_text(fins, source_shared, drain_shared):
    source_area, source_perimeter = junction(fins, source_shared)
    drain_area, drain_perimeter = junction(fins, drain_shared)
    return (f"asej={source_area} adej={drain_area} "
            f"psej={source_perimeter} pdej={drain_perimeter}")


def with_junctions(ports, elements):
    """{device line: the same line with its junction areas} of one subcircuit's elements."""
    lines = [line for line in elements if line[0] in "Nn"]
    devices = [device_fields(line) for line in lines]
    shared = shared_nets(devices, ports)
    return {line: f"{line} " + junction_text(fins, source.lower() in shared, drain.lower() in shared)
            for line, (_, drain, _, source, _, _, fins) in zip(lines, devices)}


def devices_without_junctions(text):
    """Device lines of a netlist or deck that lack any of the four junction values."""
    missing = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0] not in "Nn" or len(words) < 6:
            continue
        keys = {word.split("=", 1)[0].lower() for word in words[6:] if "=" in word}
        if not set(JUNCTIONS) <= keys:
            missing.append(line)
    return missing


# ---------------------------------------------------------------- annotation
def wire_name(net, taken):
    base = "Cwire_" + re.sub(r"\W", "_", net)
    name, index = base, 1
    while name.lower() in taken:
        name, index = f"{base}_{index}", index + 1
    taken.add(name.lower())
    return name


def annotate(text, wires=True):
    """The text with junction areas on every device and a wire capacitor on every local net.

    The capacitors are placed before each .ends, and left out when wires is
    false. A device line must be whole, with no continuation, so that its
    areas can be appended.
    """
    blocks = {name.lower(): (ports, elements) for name, ports, elements in subcircuits(text)}
    if not blocks:
        raise NetlistError("no .subckt in the netlist")
    raws = text.splitlines()
    out, current, devices = [], None, {}
    for index, raw in enumerate(raws):
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
            devices = with_junctions(*blocks[current])
        elif current is not None and keyword[:1] == "n":
            following = raws[index + 1].lstrip() if index + 1 < len(raws) else ""
            if following.startswith("+"):
                raise NetlistError(f"continued device line: {raw!r}")
            out.append(devices[re.split(r"\s[$;]", raw)[0].strip()])
            continue
        elif keyword == ".ends" and current is not None and wires:
            ports, elements = blocks[current]
            taken = {line.split()[0].lower() for line in elements}
            for net in local_nets(ports, elements):
                out.append(f"{wire_name(net, taken)} {net} 0 {WIRE_VALUE}")
        if keyword == ".ends":
            current = None
        out.append(raw)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- xschem
def xschem_leaf(cell, workdir):
    """The leaf's own .subckt, netlisted through a wrapper so that its parameters are kept."""
    symbol = XSCHEM_DIR / f"{cell}.sym"
    schematic = XSCHEM_DIR / f"{cell}.sch"
    for path in (symbol, schematic):
        if not path.is_file():
            raise NetlistError(f"missing {path}")
    # a label on every pin, so that xschem sees no open pin
    labels = []
    pin_kind = {"in": "ipin", "out": "opin", "inout": "iopin"}
    pins = re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)", symbol.read_text(), re.M)
    for index, match in enumerate(pins):
        x = (float(match[1]) + float(match[3])) / 2
        y = (float(match[2]) + float(match[4])) / 2
        kind = pin_kind.get(match[6], "iopin")
        labels.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={match[5]}}}\n")
    if not labels:
        raise NetlistError(f"{symbol} has no pins")
    wrapper = Path(workdir) / f"wrap_{cell}.sch"
    wrapper.write_text("v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                       f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}\n" + "".join(labels))
    home = Path(os.environ.get("HOME") or workdir)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    command = ["xschem", "--rcfile", str(XSCHEM_DIR / "xschemrc"), "--tcl", "set undo_type memory",
               "-n", "-s", "-q", "-x", "-o", str(workdir), "-N", f"wrap_{cell}.spice", str(wrapper)]
    done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    output = Path(workdir) / f"wrap_{cell}.spice"
    if done.returncode != 0 or not output.is_file() or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise NetlistError(f"xschem failed on {cell}: {(done.stdout + done.stderr).strip()[-400:]}")
    match = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends\b.*?$", output.read_text(), re.S | re.M)
    if not match:
        raise NetlistError(f"xschem wrote no .subckt {cell}")
    body = match.group(0)
    if re.search(r"^\s*x", body, re.M | re.I):
        raise NetlistError(f"{cell} is a leaf and must hold devices only")
    return f"* {cell}: netlisted from xschem/{cell}.sch by tools/netlist.py\n" + body + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    leaf = sub.add_parser("leaf", help="netlist an xschem leaf and annotate it")
    leaf.add_argument("cell")
    leaf.add_argument("-o", "--output", required=True)
    spice = sub.add_parser("annotate", help="annotate a SPICE file")
    spice.add_argument("source")
    spice.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.mode == "leaf":
            with tempfile.TemporaryDirectory() as workdir:
                text = xschem_leaf(args.cell, workdir)
        else:
            text = Path(args.source).read_text()
        result = annotate(text)
    except (NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
