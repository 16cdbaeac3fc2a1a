#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kitcells.py  Run-time copies of ASAP7 standard cells for ngspice
# ----------------------------------------------------------------------------
"""Copy kit cells out of the ASAP7 extracted netlists for one ngspice run.

The kit names its FinFETs M..., which ngspice's OSDI devices do not accept,
so each is renamed N... and its W and layout positions are dropped. The copy
goes to the run folder and never into the repository.
"""

import os
import re
import sys
from pathlib import Path

FLAVOURS = {"R": "asap7sc7p5t_28_R.sp", "L": "asap7sc7p5t_28_L.sp", "SL": "asap7sc7p5t_28_SL.sp"}


class KitCellError(Exception):
    pass


def kit_netlist(flavour):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set")
    path = Path(root) / "asap7" / "netlist" / FLAVOURS[flavour]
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


def extract(cells, flavour="R"):
    """SPICE text holding the named kit cells and the parasitic subcircuits that they call."""
    text = kit_netlist(flavour).read_text()
    blocks = _blocks(text)
    wanted, done, out = list(cells), set(), []
    while wanted:
        name = wanted.pop(0)
        if name in done:
            continue
        if name not in blocks:
            raise KitCellError(f"{name} is not in the kit netlist {FLAVOURS[flavour]}")
        done.add(name)
        lines = [_clean(line) for line in blocks[name]]
        joined = "\n".join(lines).replace("\n+", " ")
        for call in re.finditer(r"^x\S*\s.*?(\S+)\s*$", joined, re.M | re.I):
            wanted.append(call[1])
        out.extend(line for line in lines if line.strip() and not line.lstrip().startswith("*"))
        out.append("")
    return "\n".join(out) + "\n"


def write(cells, folder, flavour="R"):
    """Write kit_cells.spice into a run folder and return its path."""
    path = Path(folder) / "kit_cells.spice"
    path.write_text(f"* ASAP7 kit cells copied at run time by tools/kitcells.py: {' '.join(cells)}\n"
                    + extract(cells, flavour))
    return path


if __name__ == "__main__":
    sys.stdout.write(extract(sys.argv[1:] or ["INVx2_ASAP7_75t_R"]))
