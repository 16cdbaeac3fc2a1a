# ----------------------------------------------------------------------------
# test_dac_bench.py  Level reading, de-emphasis, DAC top lines and gate drive
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.013


def load_bench():
    spec = importlib.util.spec_from_file_location("dac_bench", ROOT / "bench" / "dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dac = load_bench()
LINEAR = [(2 * code - 31) * LSB / 2 for code in range(32)]


def log_text(levels):
    return "Circuit: dac bench\n" + "".join(f"level{code} = {value:.9e}\n"
                                           for code, value in enumerate(levels)) + "dac_done\n"


# ---------------------------------------------------------------- levels
def test_levels_read_in_code_order():
    shuffled = log_text(LINEAR).splitlines()
    shuffled = shuffled[:1] + shuffled[1:33][::-1] + shuffled[33:]
    assert dac.read_levels("\n".join(shuffled)) == pytest.approx(LINEAR)


@pytest.mark.parametrize("text", [
    log_text(LINEAR).replace("level7 =", "other ="),
    log_text(LINEAR) + "level3 = 0.1\n",
    log_text(LINEAR).replace("level9 = ", "level9 = x"),
    log_text(LINEAR[:31] + [math.nan]),
    "",
])
def test_missing_or_garbled_levels_fail(text):
    with pytest.raises(dac.BenchError):
        dac.read_levels(text)


# ---------------------------------------------------------------- de-emphasis
@pytest.mark.parametrize("level_map, codes", [
    ((1, 11, 21, 31), (31, 1, 23, 8)),
    ((4, 13, 22, 31), (30, 3, 23, 10)),
    ((1, 10, 19, 28), (29, 2, 22, 8)),
])
def test_deemphasis_of_a_linear_dac(level_map, codes):
    high_after_low, low_after_high, high_held, low_held = codes
    expected = 20 * math.log10((high_after_low - low_after_high) / (high_held - low_held))
    assert dac.deemphasis_db(LINEAR, level_map) == pytest.approx(expected)


def test_deemphasis_near_six_db_at_a_quarter_post_tap():
    assert dac.deemphasis_db(LINEAR, (1, 11, 21, 31)) == pytest.approx(6.02, abs=0.01)


def test_compressed_outer_codes_lower_the_deemphasis():
    compressed = [value * (1 - 0.5 * (value / LINEAR[-1]) ** 2) for value in LINEAR]
    assert dac.deemphasis_db(compressed, (1, 11, 21, 31)) < dac.deemphasis_db(LINEAR, (1, 11, 21, 31)) - 1


def test_inverted_dac_fails():
    with pytest.raises(dac.BenchError):
        dac.deemphasis_db([-value for value in LINEAR], (1, 11, 21, 31))


def test_short_level_list_fails():
    with pytest.raises(dac.BenchError):
        dac.deemphasis_db(LINEAR[:30], (1, 11, 21, 31))


# ---------------------------------------------------------------- the lane's DAC
def test_top_lines_hold_lane_zero_only():
    lines = dac.dac_top_lines([1, 2, 4, 8, 8, 8])
    assert lines[0] == "Xbias iref vbias vdd 0 dac_bias"
    assert lines[4] == "Xdac3 g3p 0 0 0 g3n 0 0 0 txp txn vbias 0 dac_cell weight=8"
    assert len(lines) == 7


# ---------------------------------------------------------------- gate drive
def gate_bits(code):
    """Bits that dac_gates gives slices 0 to 5 at a code, from its .param lines."""
    text = (ROOT / "bench" / "dac_gates.spice").read_text()
    values = {"code": code}
    for name, body in re.findall(r"^\.param (bit\d)=\{(.+)\}$", text, re.M):
        python = re.sub(r"^(.+?) \? (.+?) : (.+)$", r"(\2 if \1 else \3)", body)
        values[name] = eval(python.replace("floor", "math.floor"), {"math": math}, values)
    return tuple(values.get(f"bit{slice_}") for slice_ in range(6))


def element_names(path):
    """First words of the element lines of a deck, the title and control section left out."""
    lines = path.read_text().splitlines()[1 if path.suffix == ".sp" else 0:]
    names, control = [], False
    for words in (line.lower().split() for line in lines):
        if words and words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words and not control and words[0][0].isalpha():
            names.append(words[0])
    return names


@pytest.mark.parametrize("code", range(32))
def test_gate_bits_follow_the_logic(code):
    assert gate_bits(code) == dac.stimulus.thermometer(code)


@pytest.mark.parametrize("deck", ["dac.sp", "dac_gates.spice", "model_dac.sp"])
def test_dac_decks_hold_no_ideal_driver(deck):
    names = element_names(ROOT / "bench" / deck)
    assert names
    assert [name for name in names if name[0] in "befghsw"] == []


@pytest.mark.parametrize("deck", ["dac.sp", "model_dac.sp"])
def test_switch_gates_come_from_the_pulse_generators(deck):
    text = (ROOT / "bench" / deck).read_text()
    assert re.search(r"^Xgates +(sp\d sn\d ){6}\w+ vdd dac_gates code=\{code\}$", text, re.M)
