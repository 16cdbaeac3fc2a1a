# ----------------------------------------------------------------------------
# test_dcc_sweep.py  Code search, log, data and deck of the sweep
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import dcc_sweep  # noqa: E402
from dcc_sweep import DccCodeError  # noqa: E402

PERIOD = 500e-12


# ---------------------------------------------------------------- interpolation
def test_code_between_points():
    table = [(0, 0.40), (64, 0.48), (127, 0.56)]
    assert dcc_sweep.code_for_half(table) == 80


def test_code_on_a_point_and_unsorted_table():
    table = [(96, 0.53), (32, 0.44), (64, 0.50), (0, 0.39)]
    assert dcc_sweep.code_for_half(table) == 64


def test_code_at_the_ends():
    assert dcc_sweep.code_for_half([(0, 0.50), (127, 0.60)]) == 0
    assert dcc_sweep.code_for_half([(0, 0.40), (127, 0.50)]) == 127


@pytest.mark.parametrize("table", [
    [(0, 0.51), (64, 0.55), (127, 0.59)],
    [(0, 0.38), (64, 0.43), (127, 0.49)],
])
def test_half_outside_the_range_fails(table):
    with pytest.raises(DccCodeError, match="outside"):
        dcc_sweep.code_for_half(table)


def test_falling_duty_fails():
    with pytest.raises(DccCodeError, match="does not rise"):
        dcc_sweep.code_for_half([(0, 0.56), (64, 0.50), (127, 0.44)])


# ---------------------------------------------------------------- logs and data
GOOD_LOG = """
Circuit: * dcc_code: corrector duty at several codes
Warning: singular matrix:  check node n.xdcc3.npc2#di
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 3693
"""


def test_clean_log_passes():
    dcc_sweep.check_log(GOOD_LOG)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdcc0 in0 mid0 vss vss vss vss vss vss vss vdd vss dcc_buf",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node",
    "run simulation(s) aborted",
    "Error: no such vector out3",
    "Warning: .meas tran r_out0 failed!",
])
def test_failed_log_fails(line):
    with pytest.raises(DccCodeError):
        dcc_sweep.check_log(GOOD_LOG + line + "\n")


def test_unfinished_log_fails():
    with pytest.raises(DccCodeError, match="no finished"):
        dcc_sweep.check_log("Circuit: * dcc_code\nNote: No compatibility mode selected!\n")


def test_empty_log_fails():
    with pytest.raises(DccCodeError):
        dcc_sweep.check_log("")


def test_data_is_read():
    rows = "\n".join(f"{index * 1e-12:.6e} 0.7 {0.1 * index:.3f}" for index in range(200))
    time, columns = dcc_sweep.read_data(rows, 2)
    assert len(time) == 200
    assert columns[1][10] == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "0 0.7 0.1\n" * 150 + "1e-10 0.7 nan-garbled\n",
    "0 0.7\n" * 150,
    "0 0.7 0.1\n" * 20,
    "0 0.7 nan\n" * 150,
])
def test_garbled_data_fails(text):
    with pytest.raises(DccCodeError):
        dcc_sweep.read_data(text, 2)


# ---------------------------------------------------------------- deck
def test_deck_ties_the_code_bits():
    deck, stop = dcc_sweep.build_deck("h.spice", "c.spice", "k.spice", "w.data", 0.45, PERIOD, 60e-15,
                                      codes=(0, 5, 127))
    assert "in1 mid1 vdd vss vdd vss vss vss vss vbp vdd vss dcc_buf" in deck
    assert "in2 mid2 vdd vdd vdd vdd vdd vdd vdd vbp vdd vss dcc_buf" in deck
    assert stop > (dcc_sweep.SETTLE_CYCLES + dcc_sweep.MEASURE_CYCLES) * PERIOD


def test_source_is_the_complement_of_the_duty():
    points = dcc_sweep.source_points(0.45, PERIOD, 2)
    high = points[3][0] - points[1][0]
    assert high == pytest.approx(0.55 * PERIOD)


# ---------------------------------------------------------------- environment
def test_kit_models_come_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    dcc_sweep.spice_environment(tmp_path)
    assert "osdi /nokit/asap7/models/osdi/bsimcmg.osdi" in (tmp_path / ".spiceinit").read_text()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DccCodeError):
        dcc_sweep.spice_environment(tmp_path)
