#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kitcells.py  Run-time copies of ASAP7 standard cells for ngspice
# ----------------------------------------------------------------------------
"""Copy kit cells out of the ASAP7 netlists for one ngspice run.

The kit names its FinFETs M..., which ngspice's OSDI devices do not accept,
so each is renamed N... and its W and layout positions are dropped. The copy
goes to the run folder and never into the repository.

A cell comes from the schematic netlist, with its ports in the extracted
cell's order so that one instance line serves both, or from the extracted
netlist with its parasitic subcircuits. The benches drive their blocks
through the schematic cells, whose two devices a cell evaluate faster than
the extracted cell's four to eight and its parasitic network. Every device
gets its junction areas by the rule of the project's own cells.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

FLAVOURS = {"R": "asap7sc7p5t_28_R", "L": "asap7sc7p5t_28_L", "SL": "asap7sc7p5t_28_SL"}
VIEWS    = {"extracted": ".sp", "schematic": ".cdl"}


class KitCellError(Exception):
    pass


def kit_netlist(flavour, view="extracted"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set")
    if view not in VIEWS:
        raise KitCellError(f"unknown kit netlist view {view}")
    path = Path(root) / "asap7" / "netlist" / (FLAVOURS[flavour] + VIEWS[view])
    if not path.is_file():
        raise KitCellError(f"missing kit netlist {path}")
    return path


def _blocks(text):
    """{subckt name: its lines} of a kit netlist."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = lines
                name = None
    return blocks


def _clean(line):
    """A kit line made fit for ngspice with OSDI devices."""
    line = re.sub(r"\s\$\S*", "", line)
    words = line.split()
    if words and words[0][0] in "Mm":
        words[0] = "N" + words[0]
        words = [word for word in words if not word.upper().startswith("W=")]
        line = " ".join(words)
    return line


def _ports(lines):
    return "\n".join(lines).replace("\n+", " ").split("\n")[0].split()[2:]


def _schematic(name, lines, extracted):
    """A schematic cell's lines with the ports of its extracted cell, in that order."""
    ports, wanted = _ports(lines), _ports(extracted)
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in wanted):
        raise KitCellError(f"{name}: schematic ports {ports} differ from extracted ports {wanted}")
    if any(line.lstrip().startswith("+") for line in lines):
        raise KitCellError(f"{name}: continued lines in the schematic netlist")
    return [f".subckt {name} {' '.join(wanted)}"] + lines[1:]


def extract(cells, flavour="R", view="extracted"):
    """SPICE text holding the named kit cells and the subcircuits that they call."""
    text = kit_netlist(flavour, view).read_text()
    blocks = _blocks(text)
    if view == "schematic":
        extracted = _blocks(kit_netlist(flavour).read_text())
        for name in cells:
            if name in blocks:
                if name not in extracted:
                    raise KitCellError(f"{name} has no extracted cell to take its port order from")
                blocks[name] = _schematic(name, blocks[name], extracted[name])
    wanted, done, out = list(cells), set(), []
    while wanted:
        name = wanted.pop(0)
        if name in done:
            continue
        if name not in blocks:
            raise KitCellError(f"{name} is not in the kit netlist {FLAVOURS[flavour]}{VIEWS[view]}")
        done.add(name)
        lines = [_clean(line) for line in blocks[name]]
        joined = "\n".join(lines).replace("\n+", " ")
        for call in re.finditer(r"^x\S*\s.*?(\S+)\s*$", joined, re.M | re.I):
            wanted.append(call[1])
        out.extend(line for line in lines if line.strip() and not line.lstrip().startswith("*"))
        out.append("")
    try:
        return netlist.annotate("\n".join(out) + "\n", wires=False)
    except netlist.NetlistError as error:
        raise KitCellError(f"junction areas of the kit cells: {error}") from error


def write(cells, folder, flavour="R", view="schematic", name="kit_cells.spice"):
    """Write the cells into a run folder and return the file's path."""
    path = Path(folder) / name
    path.write_text(f"* ASAP7 kit cells copied at run time by tools/kitcells.py from the {view} "
                    f"netlist: {' '.join(cells)}\n" + extract(cells, flavour, view))
    return path


if __name__ == "__main__":
    sys.stdout.write(extract(sys.argv[1:] or ["INVx2_ASAP7_75t_R"]))
