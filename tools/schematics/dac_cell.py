# ----------------------------------------------------------------------------
# dac_cell.py  Draws xschem/dac_cell.sch from its sizes
# ----------------------------------------------------------------------------
import sys
TAIL = 40
SWITCH = 20
lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Drawn by tools/schematics/dac_cell.py: edit the sizes there.} -300 -330 0 0 0.2 0.2 {}"]
lines.append("T {dac_cell  Quarter-rate CML DAC cell} -420 -420 0 0 0.4 0.4 {}")
lines.append("T {Four switch pairs share one tail, one pair per lane. The tail carries weight x 258 uA.} -420 -380 0 0 0.25 0.25 {}")
ports = [("ipin", n) for n in ["sp0", "sp1", "sp2", "sp3", "sn0", "sn1", "sn2", "sn3", "vbias"]]
label = 0
def lab(x, y, net, flip):
    global label
    label += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")
y = -300
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -420 {y + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
lines.append(f"C {{opin.sym}} 420 -300 0 0 {{name=p10 lab=outp}}")
lines.append(f"C {{opin.sym}} 420 -270 0 0 {{name=p11 lab=outn}}")
lines.append(f"C {{iopin.sym}} 420 -240 0 1 {{name=p12 lab=vss}}")
# switches: drain to the output, source to the tail node
x0 = -300
for lane in range(4):
    for side, out, gate_prefix in (("p", "outp", "sp"), ("n", "outn", "sn")):
        x = x0 + (lane * 2 + (side == "n")) * 80
        yy = -80
        lines.append(f"C {{nfet.sym}} {x} {yy} 0 0 {{name=sw{side}{lane} model=nmos_slvt nfin='{SWITCH}*weight'}}")
        lab(x - 20, yy, f"{gate_prefix}{lane}", 0)
        lab(x + 20, yy - 30, out, 1)
        lab(x + 20, yy + 30, "tail", 1)
        lab(x + 20, yy, "vss", 1)
lines.append(f"T {{switches: {SWITCH} fins a unit. At ss the on switch must pass 258 uA with about 0.47 V of gate drive and leave the tail 0.19 V when the output falls to 0.33 V. 4 fins a unit could not pass the unit current there.}} -300 -200 0 0 0.2 0.2 {{}}")
# tail
lines.append(f"C {{nfet.sym}} 0 100 0 0 {{name=tail model=nmos_slvt nfin='{TAIL}*weight'}}")
lab(-20, 100, "vbias", 0)
lab(20, 70, "tail", 1)
lab(20, 130, "vss", 1)
lab(20, 100, "vss", 1)
lines.append(f"T {{tail: {TAIL} fins a unit, 6.5 uA a fin. Its vdsat of 0.155 V at ss stays below a drain at 0.19 V. Current sigma a unit is 2.1, 2.8 and 3.4 % at ss, tt and ff, and more fins do not lower it.}} 60 80 0 0 0.2 0.2 {{}}")
from pathlib import Path
out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "xschem" / "dac_cell.sch"
open(out, "w").write("\n".join(lines) + "\n")
