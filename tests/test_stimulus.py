# ----------------------------------------------------------------------------
# test_stimulus.py  Tests of the lane stimulus
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stimulus  # noqa: E402

WEIGHTS = (1, 2, 4, 8, 8, 8)


def code_of(bits):
    return sum(weight for weight, bit in zip(WEIGHTS, bits) if bit)


# ---------------------------------------------------------------- PRBS7
def test_prbs7_repeats_after_127():
    bits = stimulus.prbs7(3 * 127)
    assert bits[127:] == bits[:-127]


def test_prbs7_passes_every_nonzero_state_once():
    bits = stimulus.prbs7(127 + 6)
    states = [int("".join(map(str, bits[k:k + 7])), 2) for k in range(127)]
    assert sorted(states) == list(range(1, 128))


def test_prbs7_seed():
    assert stimulus.prbs7(127, seed=0x01) != stimulus.prbs7(127)
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


# ---------------------------------------------------------------- Gray PAM4
def test_gray_map():
    assert stimulus.gray_encode([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    assert stimulus.gray_decode([3, 2, 1, 0]) == [1, 0, 1, 1, 0, 1, 0, 0]


def test_gray_round_trip():
    bits = stimulus.prbs7(254)
    assert stimulus.gray_decode(stimulus.gray_encode(bits)) == bits


def test_gray_adjacent_symbols_differ_in_one_bit():
    for symbol in range(3):
        low, high = stimulus.gray_decode([symbol]), stimulus.gray_decode([symbol + 1])
        assert sum(a != b for a, b in zip(low, high)) == 1


def test_gray_odd_bit_count():
    with pytest.raises(ValueError):
        stimulus.gray_encode([1, 0, 1])


# ---------------------------------------------------------------- thermometer
def test_thermometer_weights_add_up():
    for code in range(32):
        assert code_of(stimulus.thermometer(code)) == code


def test_thermometer_is_monotonic():
    previous = stimulus.thermometer(0)[3:]
    for code in range(1, 32):
        unary = stimulus.thermometer(code)[3:]
        assert all(now >= before for now, before in zip(unary, previous))
        assert list(unary) == sorted(unary, reverse=True)
        assert sum(unary) == code >> 3
        previous = unary


def test_thermometer_slice_order():
    assert stimulus.thermometer(1) == (1, 0, 0, 0, 0, 0)
    assert stimulus.thermometer(4) == (0, 0, 1, 0, 0, 0)
    assert stimulus.thermometer(8) == (0, 0, 0, 1, 0, 0)
    assert stimulus.thermometer(31) == (1, 1, 1, 1, 1, 1)


@pytest.mark.parametrize("code", [-1, 32])
def test_thermometer_range(code):
    with pytest.raises(ValueError):
        stimulus.thermometer(code)


# ---------------------------------------------------------------- FFE
def equalised(pulse, taps):
    """Cursors -1, 0 and +1 of the pulse through the taps."""
    h = {-2: 0.0, -1: pulse[0], 0: pulse[1], 1: pulse[2], 2: pulse[3] if len(pulse) > 3 else 0.0}
    return [sum(tap * h[d - j] for tap, j in zip(taps, (-1, 0, 1))) for d in (-1, 0, 1)]


def test_ffe_forces_both_side_cursors_to_zero():
    pulse = (0.1, 0.6, 0.25, 0.05)
    taps = stimulus.ffe_taps(pulse)
    before, main, after = equalised(pulse, taps)
    assert abs(before) < 1e-12
    assert abs(after) < 1e-12
    assert main > 0
    assert abs(taps[0]) + taps[1] + abs(taps[2]) == pytest.approx(1, abs=1e-12)
    assert taps[0] < 0 and taps[2] < 0


def test_ffe_post_cursor_only():
    assert stimulus.ffe_taps((0.0, 1.0, 0.5)) == pytest.approx((0.0, 2 / 3, -1 / 3), abs=1e-12)


def test_ffe_pre_cursor_only():
    assert stimulus.ffe_taps((0.5, 1.0, 0.0)) == pytest.approx((-1 / 3, 2 / 3, 0.0), abs=1e-12)


def test_apply_ffe_by_hand():
    # offsets from mid code 15, -15, 15; pre tap on the next symbol
    codes = stimulus.apply_ffe([3, 0, 3], stimulus.LEVELS_SPAN30, (-0.1, 0.7, -0.2))
    assert codes == [28, 1, 30]


def test_apply_ffe_without_taps_gives_levels():
    symbols = [0, 1, 2, 3, 2, 0]
    codes = stimulus.apply_ffe(symbols, stimulus.LEVELS_SPAN30, (0.0, 1.0, 0.0))
    assert codes == [stimulus.LEVELS_SPAN30[s] for s in symbols]


def test_apply_ffe_clips():
    codes = stimulus.apply_ffe([0, 3, 0, 3], stimulus.LEVELS_SPAN30, (-0.5, 1.0, -0.5))
    assert codes[1:3] == [31, 0]


# ---------------------------------------------------------------- lane alignment
@pytest.mark.parametrize("psel, delays", [
    (0, [0, 0, 0, 1]),
    (1, [0, 0, 0, 0]),
    (2, [0, 1, 1, 1]),
    (3, [0, 0, 1, 1]),
])
def test_lane_delays_match_table(psel, delays):
    assert stimulus.lane_delays(psel) == delays


def test_lane_delays_range():
    with pytest.raises(ValueError):
        stimulus.lane_delays(4)


def lane_codes(frames):
    """Code on each lane of each cycle, decoded from d[4*s + i]."""
    return [[code_of([frame[4 * s + lane] for s in range(6)]) for lane in range(4)]
            for frame in frames]


def test_serialise_without_delay():
    frames = stimulus.serialise(list(range(8)), psel=1)
    assert all(len(frame) == 24 for frame in frames)
    assert lane_codes(frames) == [[0, 1, 2, 3], [4, 5, 6, 7]]


def test_serialise_delays_lane_3_at_psel_0():
    frames = stimulus.serialise(list(range(1, 9)), psel=0, fill_code=16)
    assert lane_codes(frames) == [[1, 2, 3, 16], [5, 6, 7, 4], [16, 16, 16, 8]]


def test_serialise_delays_lanes_1_to_3_at_psel_2():
    frames = stimulus.serialise([31, 30, 29, 28], psel=2, fill_code=0)
    assert lane_codes(frames) == [[31, 0, 0, 0], [0, 30, 29, 28]]


def test_serialise_bit_positions():
    frames = stimulus.serialise([0, 0, 0, 31], psel=1)
    assert [index for index, bit in enumerate(frames[0]) if bit] == [3, 7, 11, 15, 19, 23]


# ---------------------------------------------------------------- psel
@pytest.mark.parametrize("t_latest, t_earliest, clock_pin, psel", [
    (348.35e-12, 267.01e-12, 0.0, 0),      # psel 1 would leave 142.0 ps to the next word
    (221.46e-12, 179.92e-12, 0.0, 0),
    (221.46e-12, 179.92e-12, 20e-12, 3),   # a later clock pin leaves psel 0 too near the next word
    (155.01e-12, 128.23e-12, 0.0, 3),
    (125e-12, 110e-12, 0.0, 3),
])
def test_choose_psel(t_latest, t_earliest, clock_pin, psel):
    assert stimulus.choose_psel(t_latest, t_earliest, clock_pin) == psel


def test_a_tie_goes_to_the_lower_phase_in_any_unit():
    # psel 0 and 1 both leave 187.5 ps when d changes at once at 312.5 ps
    assert stimulus.choose_psel(312.5e-12, 312.5e-12) == 0
    assert stimulus.choose_psel(312.5, 312.5, 0.0, 500.0) == 0
    # 0.1 ps later psel 1 leaves 187.6 ps against 187.4
    assert stimulus.choose_psel(312.6e-12, 312.6e-12) == 1
    assert stimulus.choose_psel(312.6, 312.6, 0.0, 500.0) == 1


def test_psel_margin_known_answers():
    # edge 125 ps: 276.65 ps after the latest change, 142.01 ps before the next word
    assert stimulus.psel_margin(1, 348.35e-12, 267.01e-12) == pytest.approx(142.01e-12)
    # edge 0 ps: 151.65 ps after the latest change, the nearer end
    assert stimulus.psel_margin(0, 348.35e-12, 267.01e-12) == pytest.approx(151.65e-12)
    # a clock pin 10 ps later moves both ends, in opposite ways
    assert stimulus.psel_margin(0, 348.35e-12, 267.01e-12, 10e-12) == pytest.approx(161.65e-12)
    assert stimulus.psel_margin(1, 348.35e-12, 267.01e-12, 10e-12) == pytest.approx(132.01e-12)


def test_psel_margin_among_the_changes_is_negative():
    # edge 250 ps, between the earliest (240 ps) and latest (260 ps) change
    assert stimulus.psel_margin(2, 260e-12, 240e-12) == pytest.approx(-10e-12)


def test_psel_margin_of_a_window_longer_than_a_period_fails():
    with pytest.raises(ValueError):
        stimulus.psel_margin(0, 600e-12, 50e-12)
    with pytest.raises(ValueError):
        stimulus.psel_margin(0, 100e-12, 150e-12)


# ---------------------------------------------------------------- PWL
def test_pwl_points():
    points = stimulus.pwl([0, 1, 1, 0], 100e-12, 125e-12, 20e-12, 0.7)
    expected = [(0, 0), (215e-12, 0), (235e-12, 0.7), (465e-12, 0.7), (485e-12, 0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_pwl_crossings_fall_on_the_change_times():
    points = stimulus.pwl([1, 0, 1], 50e-12, 125e-12, 30e-12, 0.7)
    times, volts = np.array(points).T
    assert volts[0] == 0.7
    assert np.interp(175e-12, times, volts) == pytest.approx(0.35)
    assert np.interp(300e-12, times, volts) == pytest.approx(0.35)


def test_pwl_edge_longer_than_period():
    with pytest.raises(ValueError):
        stimulus.pwl([0, 1], 0.0, 125e-12, 125e-12, 0.7)


def test_pwl_text_round_trip():
    points = stimulus.pwl(stimulus.prbs7(40), 100e-12, 125e-12, 20e-12, 0.7)
    lines = stimulus.pwl_text(points).splitlines()
    assert lines[0] == "PWL("
    assert all(line.startswith("+") for line in lines[1:])
    assert lines[-1].endswith(")")
    numbers = [float(word) for line in lines[1:-1] for word in line[1:].split()]
    assert np.allclose(np.reshape(numbers, (-1, 2)), points, rtol=1e-11, atol=0)


# ---------------------------------------------------------------- integer FFE
SPAN30 = (1, 11, 21, 31)


def test_ffe_int_main_tap_alone_keeps_the_level_map():
    assert [stimulus.ffe_code_int(SPAN30, (0, 127, 0), 0, symbol, 0) for symbol in range(4)] == [1, 11, 21, 31]


def test_ffe_int_by_hand():
    # -10*31 + 100*(-29) - 18*(-29) = -2688, (3968 - 2688 + 128) / 256 = 5.5
    assert stimulus.ffe_code_int(SPAN30, (-10, 100, -18), 3, 0, 0) == 5
    # pre on the successor, post on the predecessor: swapping them gives 3
    assert stimulus.ffe_code_int(SPAN30, (-10, 100, -18), 0, 0, 3) == 3


def test_ffe_int_rounds_half_up():
    # all taps 0 leaves exactly 15.5
    assert stimulus.ffe_code_int(SPAN30, (0, 0, 0), 2, 1, 0) == 16


def test_ffe_int_clamps_both_ends():
    assert stimulus.ffe_code_int(SPAN30, (127, 127, 127), 3, 3, 3) == 31
    assert stimulus.ffe_code_int(SPAN30, (127, 127, 127), 0, 0, 0) == 0
    assert stimulus.ffe_code_int(SPAN30, (-128, -128, -128), 0, 0, 0) == 31


@pytest.mark.parametrize("levels, taps", [
    ((1, 11, 21), (0, 127, 0)),
    ((1, 11, 21, 32), (0, 127, 0)),
    (SPAN30, (0, 128, 0)),
    (SPAN30, (0, 100)),
    (SPAN30, (0.5, 100, 0)),
])
def test_ffe_int_rejects_bad_settings(levels, taps):
    with pytest.raises(ValueError):
        stimulus.ffe_code_int(levels, taps, 0, 0, 0)


def test_ffe_table_order():
    taps = (-10, 100, -18)
    table = stimulus.ffe_table_int(SPAN30, taps)
    assert len(table) == 64
    assert table[0b110000] == 5
    assert table[0b000011] == 3
    assert table[16 * 2 + 4 * 1 + 3] == stimulus.ffe_code_int(SPAN30, taps, 2, 1, 3)


def test_ffe_codes_use_both_neighbours():
    codes = stimulus.ffe_codes_int([3, 0, 3], SPAN30, (-10, 100, -18), predecessor=0, successor=0)
    assert codes[1] == stimulus.ffe_code_int(SPAN30, (-10, 100, -18), 3, 0, 3)
    assert codes[0] == stimulus.ffe_code_int(SPAN30, (-10, 100, -18), 0, 3, 0)
    assert codes[2] == stimulus.ffe_code_int(SPAN30, (-10, 100, -18), 0, 3, 0)


# ---------------------------------------------------------------- tap quantiser
def test_quantise_post_only():
    assert stimulus.quantise_taps(stimulus.ffe_taps((0.0, 1.0, 0.5))) == (0, 85, -43)


def test_quantise_pre_only():
    assert stimulus.quantise_taps(stimulus.ffe_taps((0.5, 1.0, 0.0))) == (-43, 85, 0)


def test_quantise_gives_back_a_step():
    # -25.6, 76.8, -25.6 round to 129 in all, and pre gives back its step
    assert stimulus.quantise_taps((-0.2, 0.6, -0.2)) == (-25, 77, -26)


def test_quantise_holds_main_to_127():
    assert stimulus.quantise_taps((0.0, 1.0, 0.0)) == (0, 127, 0)


def test_quantise_channel_taps_stay_in_range():
    taps = stimulus.quantise_taps(stimulus.ffe_taps((0.1, 0.6, 0.25, 0.05)))
    assert abs(taps[0]) + taps[1] + abs(taps[2]) <= 128
    assert taps[0] < 0 and taps[2] < 0 and taps[1] > 64


@pytest.mark.parametrize("taps", [
    (0.0, float("nan"), 0.0),
    (0.0, 1.0),
    (0.1, -0.5, 0.1),
    (-0.3, 0.6, -0.3),
])
def test_quantise_rejects_bad_taps(taps):
    with pytest.raises(ValueError):
        stimulus.quantise_taps(taps)


# ---------------------------------------------------------------- logic words and d
def test_word_bits_first_bit_is_bit_31():
    assert stimulus.word_bits([0x80000001]) == [1] + [0] * 30 + [1]
    with pytest.raises(ValueError):
        stimulus.word_bits([1 << 32])


def test_prbs7_words_follow_the_bit_stream():
    words = stimulus.prbs7_words(5)
    assert stimulus.word_bits(words) == stimulus.prbs7(160)
    assert words[0] >> 25 == int("".join(map(str, stimulus.prbs7(7))), 2)


def test_logic_d_by_hand():
    bits = stimulus.gray_decode([0, 1, 2, 3, 3, 2, 1, 0])
    # lane 0 code 1, lane 1 code 11, lane 2 code 21, lane 3 code 31
    first = (1 << 0) | (1 << 1 | 1 << 5 | 1 << 13) | (1 << 2 | 1 << 10 | 1 << 14 | 1 << 18) \
        | (1 << 3 | 1 << 7 | 1 << 11 | 1 << 15 | 1 << 19 | 1 << 23)
    frames = stimulus.logic_d(bits, 1, SPAN30, (0, 127, 0))
    assert len(frames) == 2
    assert frames[0] == first


def test_logic_d_holds_back_lanes_2_and_3_at_psel_3():
    bits = stimulus.gray_decode([0, 1, 2, 3, 3, 2, 1, 0])
    frames = stimulus.logic_d(bits, 3, SPAN30, (0, 127, 0))
    lanes_23_idle = (1 << 14 | 1 << 18) | (1 << 15 | 1 << 19)
    assert len(frames) == 3
    assert frames[0] == (1 << 0) | (1 << 1 | 1 << 5 | 1 << 13) | lanes_23_idle
    # the last cycle: codes 11 and 1 on the held lanes, code 16 on lanes 0 and 1
    assert frames[2] == (1 << 2 | 1 << 6 | 1 << 14) | (1 << 3) | (1 << 12 | 1 << 16) | (1 << 13 | 1 << 17)


# ---------------------------------------------------------------- reference window
def test_reference_holds_the_symbols_after_its_window():
    # The pre tap of the window's last symbol reads the first symbol after it,
    # which rounds this last frame differently from a missing neighbour.
    taps, levels, psel, first, cycles = (-4, 102, -22), (2, 11, 20, 29), 1, 8, 61
    frames, bits = stimulus.reference_frames(first, cycles, psel, levels, taps)
    longer = stimulus.logic_d(stimulus.prbs7(2 * 4 * (first + cycles + 8)), psel, levels, taps)
    assert frames == longer[first:first + cycles]
    assert bits == stimulus.prbs7(2 * 4 * (first + cycles))
    cut = stimulus.logic_d(bits, psel, levels, taps)[first:first + cycles]
    assert cut[:-1] == frames[:-1]
    changed = cut[-1] ^ frames[-1]
    assert [bit for bit in range(24) if changed >> bit & 1] == [3, 7]


@pytest.mark.parametrize("psel", range(4))
def test_reference_matches_a_longer_stream_at_every_psel(psel):
    taps, levels = (-2, 105, -21), (2, 11, 20, 29)
    frames, _ = stimulus.reference_frames(3, 40, psel, levels, taps)
    longer = stimulus.logic_d(stimulus.prbs7(2 * 4 * 60), psel, levels, taps)
    assert frames == longer[3:43]


@pytest.mark.parametrize("first, cycles", [(-1, 10), (0, 0)])
def test_reference_of_an_empty_window_fails(first, cycles):
    with pytest.raises(ValueError):
        stimulus.reference_frames(first, cycles, 1, (2, 11, 20, 29), (0, 127, 0))
