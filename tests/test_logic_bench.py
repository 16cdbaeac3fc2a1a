# ----------------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's reference and result reading
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402
import logic_runs  # noqa: E402
import stimulus  # noqa: E402

IDLE = 0x0FF000
USER_WORDS = [0x1B1B1B1B] * 400


def idle_run(values, start):
    """Frames of code 16 on every lane from start on."""
    length = 0
    while start + length < len(values) and values[start + length] == IDLE:
        length += 1
    return length


# ---------------------------------------------------------------- expected d
def test_reset_hides_the_first_63_groups():
    # look-ups on edges 0..69 give code 16, so group 63, looked up on edge 70,
    # is the first data and reaches d on edge 72
    expected = logic.expected_d(200, USER_WORDS, [])
    assert idle_run(expected, 0) == 72


def test_user_word_through_the_reset_table():
    # 0x1B = 00 01 10 11, Gray symbols 0 1 3 2, codes 1 11 31 21 with the reset map
    writes = [(0, logic.ADDR_SOURCE, 0)]
    expected = logic.expected_d(200, USER_WORDS, writes)
    frame = stimulus.frame_value(stimulus.serialise([1, 11, 31, 21] * 2, 1)[1])
    # psel 3 holds lanes 2 and 3 back, and this word repeats, so every frame is alike
    assert expected[150] == frame
    assert expected[150] == expected[151]


def test_a_tap_write_blanks_70_lookups():
    writes = [(0, logic.ADDR_SOURCE, 0), (100, 4, (-10) & 0xFFFF)]
    expected = logic.expected_d(400, USER_WORDS, writes)
    # look-ups on edges 102..171 reach d on edges 104..173, one later on the
    # lanes that psel 3 holds back, so 69 frames are wholly idle
    assert idle_run(expected, 105) == 69
    assert expected[104] != IDLE
    assert expected[174] != IDLE


def test_new_table_after_the_rebuild():
    before = logic.expected_d(400, USER_WORDS, [(0, logic.ADDR_SOURCE, 0)])
    after = logic.expected_d(400, USER_WORDS, [(0, logic.ADDR_SOURCE, 0), (100, 1, 5)])
    assert before[90] == after[90]
    assert before[300] != after[300]


def test_late_psel_write_is_refused():
    with pytest.raises(logic.BenchError):
        logic.expected_d(200, USER_WORDS, [(logic.D_EDGE, logic.ADDR_PSEL, 1)])


def test_too_few_user_words():
    with pytest.raises(logic.BenchError):
        logic.expected_d(200, USER_WORDS[:10], [])


# ---------------------------------------------------------------- setting writes
def test_setting_writes_order_and_sign():
    writes = logic.setting_writes(1, (2, 12, 20, 29), (-6, 96, -26), psel=0, source=0)
    assert writes[0] == (1, logic.ADDR_PSEL, 0)
    assert writes[1] == (2, logic.ADDR_SOURCE, 0)
    assert writes[-1] == (9, 6, 0xFFE6)
    assert logic.taps_of({4: 0xFFFA, 5: 96, 6: 0x80}) == (-6, 96, -128)


# ---------------------------------------------------------------- narrow windows
def test_narrow_windows_fail_one_check(capsys):
    figures = {"checks": 20, "failures": 0, "model_narrow_windows": 0}
    logic.narrow_window_check("quiet", figures)
    assert (figures["checks"], figures["failures"]) == (21, 0)
    figures = {"checks": 20, "failures": 2, "model_narrow_windows": 7}
    logic.narrow_window_check("narrow", figures)
    assert (figures["checks"], figures["failures"]) == (21, 3)
    assert "narrow: FAIL 7 windows under half a UI" in capsys.readouterr().err


# ---------------------------------------------------------------- model cases
KNOWN_DUTY = (0.378, 0.382, 0.376, 0.385)


def test_settled_search_known_codes():
    # phase 0: 37.8 % at code 0 and 0.8 ps a code cross 50 % at code 76.25,
    # and 20 mV is 8.9 codes of 2.24 mV
    params = logic_runs.model_parameters(duty=KNOWN_DUTY)
    assert logic.settled_search(params, 0, 0.0) == (76, False)
    assert logic.settled_search(params, 0, 0.02) == (85, False)
    assert logic.settled_search(params, 0, -0.02) == (67, False)


def test_settled_search_flags_both_ends():
    short = logic_runs.model_parameters(corrector_step=0.4e-12)
    assert logic.settled_search(short, 0, 0.0) == (127, True)
    long_input = logic_runs.model_parameters(duty=(0.378, 0.382, 0.515, 0.385))
    assert logic.settled_search(long_input, 2, 0.0) == (0, True)
    assert logic.settled_search(long_input, 1, 0.0) == (73, False)


def test_settled_bringup_mean_and_early_flag():
    result = logic.settled_bringup(logic_runs.model_parameters(duty=KNOWN_DUTY, offset=(0.02,) * 4))
    assert result["chop0"] == [67, 64, 68, 62]
    assert result["chop1"] == [85, 82, 86, 80]
    assert result["loaded"] == result["offset_free"] == [76, 73, 77, 71]
    assert (result["flags"], result["strobes"]) == (0, 14)

    flagged = logic.settled_bringup(logic_runs.model_parameters(duty=(0.378, 0.382, 0.515, 0.385)))
    assert (flagged["flags"], flagged["strobes"]) == (0b0100, 7)
    assert flagged["chop1"] == [0, 0, 0, 0]


def test_model_latency_by_psel():
    # psel 0 samples before ck_logic, and psel 2 and 3 hold lane 0 one frame longer
    assert [logic.model_latency_frames(psel) for psel in range(4)] == [11, 10, 11, 11]
    with pytest.raises(logic.BenchError):
        logic.model_latency_frames(4)


def test_half_rise_time():
    assert logic.half_rise_time([0.0, 0.0, 1.0, 2.0, 3.0, 4.0], 1e-12) == pytest.approx(3e-12)
    params = logic_runs.model_parameters()
    assert logic.half_rise_time(params["step"], params["step_dt"]) == pytest.approx(220.79e-12, abs=0.05e-12)
    with pytest.raises(logic.BenchError):
        logic.half_rise_time([0.0, 0.0, -1.0], 1e-12)


def test_far_thresholds_between_levels():
    # codes 1, 11, 21, 31 at 13 mV a step around 15.5, times the DC ratio 0.9
    thresholds = logic.far_thresholds(logic_runs.model_parameters(), (1, 11, 21, 31))
    assert thresholds == pytest.approx([-0.11115, 0.00585, 0.12285], abs=1e-5)
    with pytest.raises(logic.BenchError):
        logic.far_thresholds(logic_runs.model_parameters(), (31, 21, 11, 1))


def test_symbol_file(tmp_path):
    symbols = logic.write_symbols(tmp_path / "symbols.hex", 300)
    lines = (tmp_path / "symbols.hex").read_text().split()
    assert len(lines) == 300
    # bits 00 00 00 10 00 00 11 00 from the all-ones seed
    assert [int(line, 16) for line in lines[:8]] == [0, 0, 0, 3, 0, 0, 2, 0]
    assert symbols[127:254] == symbols[:127]


def test_case_parameters_must_match_the_outcome(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.model_case_plusargs({"name": "in_range", "outcome": "flag"}, tmp_path / "a", {})
    with pytest.raises(logic.BenchError):
        logic.model_case_plusargs({"name": "out_of_range", "model": {"corrector_step": 0.4e-12}},
                                  tmp_path / "b", {})
    with pytest.raises(logic.BenchError):
        logic.model_case_plusargs({"name": "no_reference", "reference": "absent"}, tmp_path / "c", {})


def test_case_plusargs_carry_the_reference_codes(tmp_path):
    figures = {f"{name}_{phase}": 60 + phase for name in ("code_chop0", "code_chop1", "loaded")
               for phase in range(4)}
    args = logic.model_case_plusargs({"name": "held", "reference": "long"}, tmp_path, {"long": figures})
    assert "+loaded3=63" in args and "+chop0_code0=60" in args
    assert (tmp_path / "model_params.txt").is_file()


def test_impossible_figure_is_zero_unless_every_case_flags():
    assert logic.impossible_figures([1, 1, 1]) == (3, 3)
    assert logic.impossible_figures([1, 0, 1]) == (3, 0)
    assert logic.impossible_figures([]) == (0, 0)
