# ----------------------------------------------------------------------------
# test_netlist.py  Wire-load annotation and leaf netlisting
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

CELL = """* two inverters
.subckt buffer in out vdd vss
Np1 mid in vdd vdd pmos_slvt nfin=8
Nn1 mid in vss vss nmos_slvt nfin=8
Np2 out mid vdd vdd pmos_slvt nfin=16
Nn2 out mid vss vss nmos_slvt nfin=16
.ends buffer
"""


def wire_lines(text):
    return [line for line in text.splitlines() if line.startswith("Cwire_")]


# ---------------------------------------------------------------- known answers
def test_one_internal_net_gets_one_capacitor():
    lines = wire_lines(netlist.annotate(CELL))
    assert lines == ["Cwire_mid mid 0 'cwire*cspread'"]


def test_ports_and_ground_get_none():
    text = """.subckt level a b vdd vss
X1 a n1 vdd vss buffer
X2 n1 n2 vdd 0 buffer
R1 n2 b 50 $ load
.ends
"""
    nets = [line.split()[1] for line in wire_lines(netlist.annotate(text))]
    assert nets == ["n1", "n2"]


def test_every_subcircuit_is_annotated_before_its_ends():
    text = CELL + CELL.replace("buffer", "other").replace("mid", "inner")
    out = netlist.annotate(text).splitlines()
    first = out.index("Cwire_mid mid 0 'cwire*cspread'")
    second = out.index("Cwire_inner inner 0 'cwire*cspread'")
    assert out[first + 1].startswith(".ends buffer")
    assert out[second + 1].startswith(".ends other")


def test_continuation_lines_and_parameters():
    text = """.subckt slice ck d out vdd vss weight=1
Xa d ck
+ q qb vdd vss tspc_dff
Xb q qb out vss dac_cell weight={weight}
.ends
"""
    nets = [line.split()[1] for line in wire_lines(netlist.annotate(text))]
    assert nets == ["q", "qb"]


def test_name_clash_gets_a_new_name():
    text = """.subckt clash a vdd vss
Cwire_n a n 1f
R1 n vss 1k
.ends
"""
    added = [line for line in wire_lines(netlist.annotate(text)) if "cwire*cspread" in line]
    assert added == ["Cwire_n_1 n 0 'cwire*cspread'"]


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("text", [
    ".subckt a x\nR1 x y 1\n",                           # no .ends
    "R1 x y 1\n.ends\n",                                  # .ends alone
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",           # nested
    ".subckt a x\nR1 x\n.ends\n",                         # too few nodes
    ".subckt a x\nA1 x y adc\n.ends\n",                   # unsupported element
    "* nothing here\n",                                   # no subcircuit
])
def test_garbled_netlists_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.annotate(text)


def test_missing_leaf_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.xschem_leaf("nokit_cell", tmp_path)


def test_clk_buf_netlists_from_xschem(tmp_path):
    assert shutil.which("xschem"), "xschem is not on the PATH, so no leaf can be netlisted"
    text = netlist.xschem_leaf("clk_buf", tmp_path)
    assert ".subckt clk_buf in out vdd vss" in text
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 4
    assert wire_lines(netlist.annotate(text)) == ["Cwire_mid mid 0 'cwire*cspread'"]


# ---------------------------------------------------------------- junction areas
def junctions(line):
    words = dict(word.split("=", 1) for word in line.split()[6:])
    return [float(words[key]) for key in ("asej", "adej", "psej", "pdej")]


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_one_device_against_its_hand_value():
    # 20 fins of 27 nm and 34 nm of diffusion between gates
    text = netlist.annotate(".subckt one d g s b\nN1 d g s b nmos_slvt nfin=20\n.ends\n")
    area, perimeter = 20 * 27e-9 * 34e-9, 2 * (20 * 27e-9 + 34e-9)
    assert area == pytest.approx(1.836e-14, rel=1e-9)
    assert perimeter == pytest.approx(1.148e-6, rel=1e-9)
    assert junctions(device_line(text, "N1")) == pytest.approx([area, area, perimeter, perimeter],
                                                               rel=1e-3)


def test_a_stack_shares_its_inner_diffusion():
    text = netlist.annotate(CELL.replace(".ends buffer", "Nn3 out mid inner vss nmos_slvt nfin=16\n"
                                         "Nn4 inner in vss vss nmos_slvt nfin=16\n.ends buffer"))
    full, half = 16 * 27e-9 * 34e-9, 16 * 27e-9 * 34e-9 / 2
    # Nn3's source and Nn4's drain are one region between two gates
    assert junctions(device_line(text, "Nn3"))[:2] == pytest.approx([half, full], rel=1e-3)
    assert junctions(device_line(text, "Nn4"))[:2] == pytest.approx([full, half], rel=1e-3)
    # an inverter output joins an nmos and a pmos: no sharing
    assert junctions(device_line(text, "Nn1"))[1] == pytest.approx(8 * 27e-9 * 34e-9, rel=1e-3)


def test_parallel_devices_and_ports_share_nothing():
    text = netlist.annotate(""".subckt par a b y vdd vss
Np1 y a vdd vdd pmos_slvt nfin=8
Np2 y b vdd vdd pmos_slvt nfin=8
Nn1 x a vss vss nmos_slvt nfin=8
Nn2 x b vss vss nmos_slvt nfin=8
Nn3 y x vss vss nmos_slvt nfin=8
.ends
""")
    full = 8 * 27e-9 * 34e-9
    for name in ("Np1", "Np2", "Nn1", "Nn2"):
        assert junctions(device_line(text, name))[:2] == pytest.approx([full, full], rel=1e-3)


def test_an_nfin_expression_gives_expressions():
    text = netlist.annotate(".subckt w d g s b weight=1\nN1 d g s b nmos_slvt nfin='20*weight'\n.ends\n")
    line = device_line(text, "N1")
    assert "asej='(20*weight)*9.1800e-16'" in line
    assert "pdej='(20*weight)*5.4000e-08+6.8000e-08'" in line


@pytest.mark.parametrize("line", [
    "N1 d g s b nmos_slvt nfin=8 asej=1e-15",              # areas written by hand
    "N1 d g s b nmos_slvt",                                 # no fin count
    "N1 d g s b nmos_slvt nfin=0",                          # no fins
    "N1 d g s b nfet_lvt nfin=8",                           # neither nmos nor pmos
    "N1 d g s b nmos_slvt nfin=8 m=2",                      # multiplier
    "N1 d g s nmos_slvt nfin=8",                            # a node short
])
def test_bad_device_lines_fail(line):
    with pytest.raises(netlist.NetlistError):
        netlist.annotate(f".subckt x d g s b\n{line}\n.ends\n")


def test_a_continued_device_line_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.annotate(".subckt x d g s b\nN1 d g s b nmos_slvt\n+ nfin=8\n.ends\n")


def test_a_line_without_areas_is_found():
    text = ".subckt x d g s b\nN1 d g s b nmos_slvt nfin=8\nN2 d g s b nmos_slvt nfin=8 asej=1 adej=1 psej=1\n.ends\n"
    assert netlist.devices_without_junctions(text) == [
        "N1 d g s b nmos_slvt nfin=8", "N2 d g s b nmos_slvt nfin=8 asej=1 adej=1 psej=1"]
    assert netlist.devices_without_junctions(netlist.annotate(text.replace(" asej=1 adej=1 psej=1", ""))) == []


def built_netlists():
    paths = sorted((ROOT / "build" / "cells").glob("*.spice")) + sorted((ROOT / "build" / "spice").glob("*.spice"))
    if not paths:
        pytest.fail("no built netlist: run make netlists first")
    return paths


def test_every_built_and_bench_device_carries_its_areas():
    found = []
    for path in built_netlists() + sorted((ROOT / "bench").glob("*.sp")):
        found += [f"{path.name}: {line}" for line in netlist.devices_without_junctions(path.read_text())]
    assert found == []


def test_every_leaf_has_devices_with_areas():
    for path in (ROOT / "build" / "cells").glob("*.spice"):
        devices = [line for line in path.read_text().splitlines() if line[:1] == "N"]
        assert devices, f"{path.name} holds no device"
