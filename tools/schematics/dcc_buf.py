# ----------------------------------------------------------------------------
# dcc_buf.py  Draws xschem/dcc_buf.sch from its device list
# ----------------------------------------------------------------------------
from pathlib import Path

# devices: (kind, name, model, nfin, d, g, s, b, reason)
S = "vss"; D = "vdd"
devs = [
 ("p", "pr",  "pmos_slvt", 12,  "ramp", "in", D, D, "ramp pull-up: weak, so the code loads set a slow falling edge"),
 ("n", "nr",  "nmos_slvt", 32,  "ramp", "in", S, S, "empties ramp and every load node well before the rising edge"),
]
sw = [8, 8, 8, 16, 32, 48, 96]
cap = [8, 23, 59, 101, 212, 459, 925]
for k in range(7):
    devs.append(("n", f"ns{k}", "nmos_slvt", sw[k], "ramp", f"c{k}", f"load{k}", S,
                 "code switch, 8 fins minimum" if k < 3 else "code switch, scaled to keep its RC under 10 ps"))
    if k < 3:
        why = f"load inverter, {2**k} LSB: the dummy switch cancels this switch's own load"
    else:
        why = f"load inverter, trimmed in simulation so that with its switch it weighs {2**k} LSB at every carry"
    devs.append(("p", f"pc{k}", "pmos_slvt", cap[k], f"dump{k}", f"load{k}", D, D, why))
    devs.append(("n", f"nc{k}", "nmos_slvt", 8, f"dump{k}", f"load{k}", S, S,
                 "load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net"))
for k in range(7):
    devs.append(("p", f"pk{k}", "pmos_slvt", 8, f"load{k}", f"c{k}", D, D,
                 "parks load node at vdd while the bit is off, so it never floats"))
for k in range(3):
    devs.append(("p", f"pj{k}", "pmos_slvt", 8, f"dummy{k}", f"c{k}_n", D, D,
                 "parks the dummy's far node at vdd while the dummy is off"))
for k in range(3):
    devs.append(("p", f"pb{k}", "pmos_slvt", 8, f"c{k}_n", f"c{k}", D, D, "code inverter for the dummy, minimum"))
    devs.append(("n", f"nb{k}", "nmos_slvt", 8, f"c{k}_n", f"c{k}", S, S, "code inverter for the dummy, minimum"))
    devs.append(("n", f"nx{k}", "nmos_slvt", 8, "ramp", f"c{k}_n", f"dummy{k}", S,
                 "dummy switch, on when the bit is off, so the bit adds only its capacitor"))
devs += [
 ("p", "pi",  "pmos_slvt", 8,   "ramp_n", "ramp", D, D, "ramp sense, minimum"),
 ("n", "ni",  "nmos_slvt", 8,   "ramp_n", "ramp", S, S, "ramp sense, minimum"),
 ("p", "pd1", "pmos_slvt", 8,   "dly1", "in", D, D, "rise delay input, minimum"),
 ("n", "nd1", "nmos_slvt", 8,   "dly1", "in", "dly1_s", S, "two in series: slow fall of dly1"),
 ("n", "nd2", "nmos_slvt", 8,   "dly1_s", "in", S, S, "two in series: slow fall of dly1"),
 ("n", "ncx", "nmos_slvt", 265, "dumpx", "dly1", S, S, "fixed delay load, sets code 0 near -7.5 % duty at ff"),
 ("p", "pcx", "pmos_slvt", 8,   "dumpx", "dly1", D, D, "drives dumpx high, so ncx is an inverter and not a shorted capacitor"),
 ("p", "pd2", "pmos_slvt", 8,   "dly2", "dly1", D, D, "8 fins minimum"),
 ("n", "nd3", "nmos_slvt", 8,   "dly2", "dly1", S, S, "8 fins minimum"),
 ("p", "ph1", "pmos_slvt", 16,  "hold_s", "ramp_n", D, D, "lets rise_n go high only after ramp has risen"),
 ("p", "ph2", "pmos_slvt", 16,  "rise_n", "dly2", "hold_s", D, "series pull-up of rise_n"),
 ("n", "nh",  "nmos_slvt", 16,  "rise_n", "dly2", S, S, "sharp fall of rise_n: the rising output edge"),
 ("p", "po1", "pmos_slvt", 16,  "out_s", "ramp", D, D, "NOR top device, on long before rise_n falls"),
 ("p", "po2", "pmos_slvt", 24,  "out", "rise_n", "out_s", D, "NOR pull-up into clk_buf's 24 input fins"),
 ("n", "no1", "nmos_slvt", 16,  "out", "ramp", S, S, "falling output edge from ramp"),
 ("n", "no2", "nmos_slvt", 8,   "out", "rise_n", S, S, "holds out low, minimum"),
]

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
 "T {dcc_buf  Duty-cycle corrector, 7-bit falling-edge delay} -400 -460 0 0 0.4 0.4 {}",
 "T {Drawn by tools/schematics/dcc_buf.py: edit the device list there.} -400 -490 0 0 0.2 0.2 {}",
 "T {ramp is charged by one weak pfet into the gates of the selected load inverters, so the code sets its rise and the falling output edge. The loads are inverters with a driven output (dump<k>) and not MOS capacitors, because a kit device with source and drain on one net makes the operating point of the whole lane singular. Bits 0 to 2 carry a dummy switch that is on while the bit is off, because an 8-fin switch alone loads ramp by more than one LSB. The rising output edge comes from a fixed delay (dly1, dly2, rise_n) through the NOR and does not see the code. rise_n can rise only after ramp_n has fallen, so the fixed path never cuts the ramp short. It floats between its edges for part of each cycle.} -400 -420 0 0 0.22 0.22 {}",
 "C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}",
 "C {opin.sym} -250 -300 0 0 {name=p2 lab=out}",
]
for k in range(7):
    lines.append(f"C {{ipin.sym}} {-400 + 0} {-260 + 20*k} 0 0 {{name=p{3+k} lab=c{k}}}")
lines.append("C {iopin.sym} -250 -260 0 1 {name=p10 lab=vdd}")
lines.append("C {iopin.sym} -250 -220 0 1 {name=p11 lab=vss}")

label = 1
cols = 6
for index, (kind, name, model, nfin, d, g, s, b, why) in enumerate(devs):
    x = -300 + (index % cols) * 380
    y = 0 + (index // cols) * 240
    sym = "nfet.sym" if kind == "n" else "pfet.sym"
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
    if kind == "n":
        pins = [(x+20, y-30, d), (x-20, y, g), (x+20, y+30, s), (x+20, y, b)]
    else:
        pins = [(x+20, y+30, d), (x-20, y, g), (x+20, y-30, s), (x+20, y, b)]
    for px, py, net in pins:
        flip = 0 if px < x else 1
        lines.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{label} lab={net}}}")
        label += 1
    lines.append(f"T {{{why}}} {x-60} {y+50} 0 0 0.15 0.15 {{}}")
open(Path(__file__).resolve().parents[2] / "xschem" / "dcc_buf.sch", "w").write("\n".join(lines) + "\n")
