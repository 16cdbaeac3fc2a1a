# ----------------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's reference and result reading
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402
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


# ---------------------------------------------------------------- results
def test_figures_add_up_across_modules():
    text = "checks = 12\nfailures = 0\nFAIL something = 3 x\nchecks = 5\nfailures = 2\n"
    figures = logic.read_figures(text, ["checks", "failures"], "case")
    assert figures == {"checks": 17, "failures": 2}


@pytest.mark.parametrize("text", ["", "checks = 12\n", "checks = twelve\nfailures = 0\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic.BenchError):
        logic.read_figures(text, ["checks", "failures"], "case")
