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


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not installed")
def test_clk_buf_netlists_from_xschem(tmp_path):
    text = netlist.xschem_leaf("clk_buf", tmp_path)
    assert ".subckt clk_buf in out vdd vss" in text
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 4
    assert wire_lines(netlist.annotate(text)) == ["Cwire_mid mid 0 'cwire*cspread'"]
