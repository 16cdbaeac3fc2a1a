#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist.py  Leaf netlisting and wire-load annotation
# ----------------------------------------------------------------------------
"""Netlist an xschem leaf cell, or annotate a hand-written SPICE file.

Every local net of every subcircuit gets a capacitor of cwire*cspread to
ground. Ports are left alone, because they are local nets of the level above.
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


# ---------------------------------------------------------------- annotation
def wire_name(net, taken):
    base = "Cwire_" + re.sub(r"\W", "_", net)
    name, index = base, 1
    while name.lower() in taken:
        name, index = f"{base}_{index}", index + 1
    taken.add(name.lower())
    return name


def annotate(text):
    """The text with a wire capacitor on every local net, placed before each .ends."""
    blocks = {name.lower(): (ports, elements) for name, ports, elements in subcircuits(text)}
    if not blocks:
        raise NetlistError("no .subckt in the netlist")
    out, current = [], None
    for raw in text.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
        elif keyword == ".ends" and current is not None:
            ports, elements = blocks[current]
            taken = {line.split()[0].lower() for line in elements}
            for net in local_nets(ports, elements):
                out.append(f"{wire_name(net, taken)} {net} 0 {WIRE_VALUE}")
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
