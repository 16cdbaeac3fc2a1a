#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leaf_cells.py  Draws tspc_dff, clk_mux4 and pulse_and in xschem
# ----------------------------------------------------------------------------
"""Write the three leaf schematics and symbols from one size table."""
import sys
from pathlib import Path

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "xschem"
HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# (kind, name, model, nfin, drain, gate, source, reason)
CELLS = {}
CELLS["tspc_dff"] = dict(
    title="tspc_dff  Positive-edge TSPC flip-flop, true and complementary outputs",
    note="qb is the third-stage node and is held static by a weak keeper from q. Devices gated by clk carry at least 8 fins.",
    ports=[("d", "in"), ("clk", "in"), ("q", "out"), ("qb", "out"), ("vdd", "inout"), ("vss", "inout")],
    columns=[
        [("p", "p1", "pmos_slvt", 8, "s1", "d", "vdd", "data pull-up, in series with the clocked pmos"),
         ("p", "p2", "pmos_slvt", 8, "x", "clk", "s1", "clocked, clock-path minimum of 8 fins"),
         ("n", "n1", "nmos_slvt", 4, "x", "d", "vss", "data pull-down, light load on d")],
        [("p", "p3", "pmos_slvt", 8, "y", "clk", "vdd", "precharge, clock-path minimum"),
         ("n", "n2", "nmos_slvt", 12, "y", "x", "s2", "evaluate, fast fall of y keeps the qb dip small"),
         ("n", "n3", "nmos_slvt", 12, "s2", "clk", "vss", "clocked, equal to n2")],
        [("p", "p4", "pmos_slvt", 8, "qb", "y", "vdd", "raises qb into its load"),
         ("n", "n5", "nmos_slvt", 8, "qb", "y", "s3", "on top, its precharged source slows the dip at the clock edge"),
         ("n", "n4", "nmos_slvt", 8, "s3", "clk", "vss", "clocked, clock-path minimum")],
        [("p", "p5", "pmos_slvt", 8, "q", "qb", "vdd", "output, drives a tspc_dff and a pulse_and"),
         ("n", "n6", "nmos_slvt", 6, "q", "qb", "vss", "output, close to the pmos in drive"),
         ("p", "p6", "pmos_slvt", 2, "qb", "q", "vdd", "keeper, weak against n5 and n4"),
         ("n", "n7", "nmos_slvt", 1, "qb", "q", "vss", "keeper, weak against p4")],
    ])
CELLS["pulse_and"] = dict(
    title="pulse_and  AND gate of the pulse generator",
    note="Both window edges pass this gate, so the NAND and inverter are sized for equal rise and fall delays.",
    ports=[("a", "in"), ("b", "in"), ("y", "out"), ("vdd", "inout"), ("vss", "inout")],
    columns=[
        [("p", "p1", "pmos_slvt", 12, "nand", "a", "vdd", "NAND rise, sized so the falling edge keeps up with the rising"),
         ("n", "n1", "nmos_slvt", 16, "nand", "a", "mid", "top of the stack, the window input"),
         ("n", "n2", "nmos_slvt", 16, "mid", "b", "vss", "bottom of the stack, equal to n1")],
        [("p", "p2", "pmos_slvt", 12, "nand", "b", "vdd", "NAND rise, closes the first window on b")],
        [("p", "p3", "pmos_slvt", 16, "y", "nand", "vdd", "output rise into 4 fF or a pulse_and"),
         ("n", "n3", "nmos_slvt", 14, "y", "nand", "vss", "output fall, matched to the rise at 4 fF")],
    ])
def mux_cells():
    cols = []
    dec = [("p", "p1", "pmos_slvt", 8, "psel0b", "psel0", "vdd", "select inverter, 8-fin minimum"),
           ("n", "n1", "nmos_slvt", 8, "psel0b", "psel0", "vss", "select inverter, 8-fin minimum"),
           ("p", "p2", "pmos_slvt", 8, "psel1b", "psel1", "vdd", "select inverter, 8-fin minimum"),
           ("n", "n2", "nmos_slvt", 8, "psel1b", "psel1", "vss", "select inverter, 8-fin minimum")]
    cols.append(dec)
    # sel k = NOR of the select bits that differ from k
    terms = {0: ("psel1", "psel0"), 1: ("psel1", "psel0b"), 2: ("psel1b", "psel0"), 3: ("psel1b", "psel0b")}
    p, n = 3, 3
    for k, (high, low) in terms.items():
        cols.append([
            ("p", f"p{p}", "pmos_slvt", 8, f"t{k}", high, "vdd", f"NOR decode of select {k}, static"),
            ("p", f"p{p+1}", "pmos_slvt", 8, f"sel{k}", low, f"t{k}", "static, 8-fin minimum"),
            ("n", f"n{n}", "nmos_slvt", 8, f"sel{k}", high, "vss", "static, 8-fin minimum"),
            ("n", f"n{n+1}", "nmos_slvt", 8, f"sel{k}", low, "vss", "static, 8-fin minimum")])
        p, n = p + 2, n + 2
    names = ["ck0", "ck90", "ck180", "ck270"]
    for k, ck in enumerate(names):
        cols.append([
            ("p", f"p{p}", "pmos_slvt", 8, f"nb{k}", ck, "vdd", "first NAND, 8 fins keep the phase load small"),
            ("p", f"p{p+1}", "pmos_slvt", 8, f"nb{k}", f"sel{k}", "vdd", "static select input"),
            ("n", f"n{n}", "nmos_slvt", 8, f"nb{k}", ck, f"m{k}", "phase at the top of the stack for speed"),
            ("n", f"n{n+1}", "nmos_slvt", 16, f"m{k}", f"sel{k}", "vss", "wide select nmos, no phase load")])
        p, n = p + 2, n + 2
    cols.append([("p", f"p{p+k}", "pmos_slvt", 16, "out", f"nb{k}", "vdd", "second NAND pull-up, one device for the rising edge")
                 for k in range(4)])
    p += 4
    stack = []
    for k in range(4):
        drain = "out" if k == 0 else f"s{k}"
        source = "vss" if k == 3 else f"s{k+1}"
        stack.append(("n", f"n{n+k}", "nmos_slvt", 16, drain, f"nb{k}", source, "four-high stack, sets only the falling edge"))
    cols.append(stack)
    return cols
CELLS["clk_mux4"] = dict(
    title="clk_mux4  Phase select for the first retime clock",
    note="NAND-NAND select, so the rising edge passes one stacked pull-down and one pmos. Every device carries at least 8 fins.",
    ports=[("ck0", "in"), ("ck90", "in"), ("ck180", "in"), ("ck270", "in"), ("psel0", "in"), ("psel1", "in"),
           ("out", "out"), ("vdd", "inout"), ("vss", "inout")],
    columns=mux_cells())


def schematic(cell, spec):
    lines = [HEAD.rstrip("\n")]
    lines.append(f"T {{{spec['title']}}} -400 -400 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{{spec['note']}}} -400 -360 0 0 0.25 0.25 {{}}")
    lines.append("T {Drawn by tools/schematics/leaf_cells.py: edit the size table there.} -400 -430 0 0 0.2 0.2 {}")
    for index, (port, direction) in enumerate(spec["ports"]):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        lines.append(f"C {{{kind}.sym}} -400 {-280 + 40 * index} 0 0 {{name=pin{index} lab={port}}}")
    label = 0
    for column, devices in enumerate(spec["columns"]):
        x = -100 + 300 * column
        for row, (kind, name, model, nfin, drain, gate, source, reason) in enumerate(devices):
            y = -260 + 160 * row
            symbol = "pfet.sym" if kind == "p" else "nfet.sym"
            bulk = "vdd" if kind == "p" else "vss"
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
            top, bottom = (source, drain) if kind == "p" else (drain, source)
            for px, py, net, flip in ((x - 20, y, gate, "0 0"), (x + 20, y - 30, top, "0 1"),
                                      (x + 20, y, bulk, "0 1"), (x + 20, y + 30, bottom, "0 1")):
                label += 1
                lines.append(f"C {{lab_pin.sym}} {px} {py} {flip} {{name=l{label} lab={net}}}")
            lines.append(f"T {{{reason}}} {x + 25} {y + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell, spec):
    inputs = [p for p in spec["ports"] if p[1] == "in"]
    outputs = [p for p in spec["ports"] if p[1] == "out"]
    rows = max(len(inputs), len(outputs))
    half = 20 * rows + 10
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}', "V {}", "S {}", "E {}"]
    out += [f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 -60 {half} 60 {half} {{}}",
            f"L 4 -60 {-half} -60 {half} {{}}", f"L 4 60 {-half} 60 {half} {{}}",
            f"L 4 0 {-half - 20} 0 {-half} {{}}", f"L 4 0 {half} 0 {half + 20} {{}}"]
    texts = []
    for port, direction in spec["ports"]:
        if direction == "in":
            y = -half + 20 + 40 * inputs.index((port, direction)) * rows // max(len(inputs), 1) // 1
            y = -half + 30 + 40 * inputs.index((port, direction))
            out.append(f"L 4 -80 {y} -60 {y} {{}}")
            box = (-82.5, y - 2.5, -77.5, y + 2.5)
            texts.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
        elif direction == "out":
            y = -half + 30 + 40 * outputs.index((port, direction))
            out.append(f"L 4 60 {y} 80 {y} {{}}")
            box = (77.5, y - 2.5, 82.5, y + 2.5)
            texts.append(f"T {{{port}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
        else:
            y = -half - 20 if port == "vdd" else half + 20
            box = (-2.5, y - 2.5, 2.5, y + 2.5)
            texts.append(f"T {{{port}}} 5 {y + (4 if port == 'vdd' else -14)} 0 0 0.15 0.15 {{}}")
        out.append(f"B 5 {box[0]} {box[1]} {box[2]} {box[3]} {{name={port} dir={direction}}}")
    out += texts
    out += [f"T {{@symname}} -30 {-half - 30} 0 0 0.2 0.2 {{}}", f"T {{@name}} 5 {half + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(out) + "\n"


for cell, spec in CELLS.items():
    (OUT / f"{cell}.sch").write_text(schematic(cell, spec))
    (OUT / f"{cell}.sym").write_text(symbol(cell, spec))
