# ----------------------------------------------------------------------------
# stimulus.py  PRBS7, PAM4 coding, FFE and lane serialisation
# ----------------------------------------------------------------------------
"""Data stimulus of the transmit lane, from PRBS7 bits to the d[23:0] inputs.

The lane bench imports this module from tools. Codes are 5-bit DAC codes,
and the differential output of a code is (2*code - 31) LSB.
"""

import math

import numpy as np

LEVELS_SPAN30 = (1, 11, 21, 31)
MID_CODE = 16
MAX_CODE = 31
SLICES = 6
LANES = 4

# Gray PAM4, (MSB, LSB) -> symbol
GRAY_SYMBOL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
GRAY_BITS = {symbol: bits for bits, symbol in GRAY_SYMBOL.items()}


# ---------------------------------------------------------------- PRBS7
def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, period 127.

    Fibonacci form: each new bit is the XOR of state bits 6 and 5, and is
    shifted in at bit 0. Seven consecutive output bits are the state.
    """
    state = seed & 0x7F
    if state == 0:
        raise ValueError("the PRBS7 seed must be nonzero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# ---------------------------------------------------------------- Gray PAM4
def gray_encode(bits):
    """Bits in pairs, first bit the MSB, to Gray PAM4 symbols 0..3."""
    if len(bits) % 2:
        raise ValueError(f"odd bit count {len(bits)}")
    return [GRAY_SYMBOL[(int(bits[k]), int(bits[k + 1]))]
            for k in range(0, len(bits), 2)]


def gray_decode(symbols):
    """Gray PAM4 symbols back to bits, MSB first."""
    bits = []
    for symbol in symbols:
        bits.extend(GRAY_BITS[int(symbol)])
    return bits


# ---------------------------------------------------------------- FFE
def ffe_taps(pulse):
    """Zero-forcing taps (pre, main, post) from pulse cursors.

    pulse holds h[-1], h[0], h[1] and optionally h[2] onwards (only h[2]
    enters a three-tap solution). The equalised pulse is forced to zero at
    cursors -1 and +1, and the taps are then scaled so that
    |pre| + main + |post| = 1, which keeps every code inside the level span.
    """
    if len(pulse) < 3:
        raise ValueError("the pulse needs at least h[-1], h[0] and h[1]")
    cursor = {-2: 0.0, -1: pulse[0], 0: pulse[1], 1: pulse[2],
              2: pulse[3] if len(pulse) > 3 else 0.0}

    # g[d] = sum over j of c[j] * h[d - j], tap j = -1, 0, 1
    matrix = np.array([[cursor[d - j] for j in (-1, 0, 1)] for d in (-1, 0, 1)],
                      dtype=float)
    pre, main, post = np.linalg.solve(matrix, [0.0, 1.0, 0.0])

    if main <= 0:
        raise ValueError(f"main tap {main:.3g} is not positive for pulse {pulse}")
    scale = abs(pre) + abs(main) + abs(post)
    return pre / scale, main / scale, post / scale


def apply_ffe(symbols, levels, taps):
    """DAC codes of a symbol sequence through the three-tap FFE.

    y[n] = 16 + pre*(L[n+1]-16) + main*(L[n]-16) + post*(L[n-1]-16), with
    L the level-map code. Neighbours outside the sequence count as the mid
    code. Rounding is half up (floor(y + 0.5)), and the code is clipped to
    0..31.
    """
    pre, main, post = taps
    offsets = [levels[int(symbol)] - MID_CODE for symbol in symbols]
    padded = [0] + offsets + [0]
    codes = []
    for n in range(len(offsets)):
        value = (MID_CODE + pre * padded[n + 2] + main * padded[n + 1]
                 + post * padded[n])
        codes.append(min(max(math.floor(value + 0.5), 0), MAX_CODE))
    return codes


# ---------------------------------------------------------------- integer FFE
# The logic's table rule: taps are 8-bit signed in units of 1/128 around the
# DAC zero of 15.5 codes, and 3968 = 15.5 * 256.
TAP_UNIT = 128
TAP_MIN = -128
TAP_MAX = 127
TABLE_SIZE = 64


def _check_levels(levels):
    if len(levels) != 4:
        raise ValueError(f"a level map has 4 codes, not {len(levels)}")
    for level in levels:
        if int(level) != level or not 0 <= level <= MAX_CODE:
            raise ValueError(f"level {level} is not a code 0..{MAX_CODE}")


def _check_int_taps(taps):
    if len(taps) != 3:
        raise ValueError(f"three taps (pre, main, post) expected, not {len(taps)}")
    for tap in taps:
        if int(tap) != tap or not TAP_MIN <= tap <= TAP_MAX:
            raise ValueError(f"tap {tap} is not an 8-bit signed integer")


def ffe_code_int(levels, taps, successor, symbol, predecessor):
    """DAC code of one symbol by the logic's integer FFE rule.

    code = clamp(floor((3968 + sum t_j*(2*L(s_j) - 31) + 128) / 256), 0, 31)
    with the pre tap on the successor and the post tap on the predecessor.
    """
    _check_levels(levels)
    _check_int_taps(taps)
    pre, main, post = (int(tap) for tap in taps)
    total = 3968 + 128
    for tap, neighbour in ((pre, successor), (main, symbol), (post, predecessor)):
        if neighbour not in range(4):
            raise ValueError(f"symbol {neighbour} outside 0..3")
        total += tap * (2 * int(levels[neighbour]) - 31)
    return min(max(total // 256, 0), MAX_CODE)


def ffe_table_int(levels, taps):
    """The 64 table codes, index 16*successor + 4*symbol + predecessor."""
    return [ffe_code_int(levels, taps, index >> 4, (index >> 2) & 3, index & 3)
            for index in range(TABLE_SIZE)]


def ffe_codes_int(symbols, levels, taps, predecessor=0, successor=0):
    """Integer FFE codes of a symbol sequence.

    predecessor and successor stand in for the neighbours outside the
    sequence.
    """
    table = ffe_table_int(levels, taps)
    padded = [predecessor] + [int(symbol) for symbol in symbols] + [successor]
    return [table[16 * padded[n + 2] + 4 * padded[n + 1] + padded[n]]
            for n in range(len(symbols))]


def quantise_taps(taps):
    """Float taps (pre, main, post) to integer taps in 1/128.

    Each tap is rounded to the nearest step (halves away from zero), main is
    held to 127, and where rounding has pushed |pre| + main + |post| past
    128 the tap rounded up the most gives back one step.
    """
    if len(taps) != 3:
        raise ValueError(f"three taps (pre, main, post) expected, not {len(taps)}")
    values = [float(tap) for tap in taps]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"taps {taps} are not all finite")
    if values[1] <= 0:
        raise ValueError(f"main tap {values[1]} is not positive")
    if sum(abs(value) for value in values) > 1 + 1e-9:
        raise ValueError(f"|pre| + main + |post| of {taps} exceeds 1")

    scaled = [value * TAP_UNIT for value in values]
    steps = [int(math.copysign(math.floor(abs(value) + 0.5), value)) for value in scaled]
    steps[1] = min(steps[1], TAP_MAX)
    while sum(abs(step) for step in steps) > TAP_UNIT:
        excess = [abs(step) - abs(value) for step, value in zip(steps, scaled)]
        worst = max(range(3), key=lambda k: (excess[k], -k))
        steps[worst] -= 1 if steps[worst] > 0 else -1
    return tuple(steps)


# ---------------------------------------------------------------- words
def word_bits(words):
    """Bits of 32-bit words, bit 31 of each word first."""
    bits = []
    for word in words:
        if int(word) != word or not 0 <= word < 1 << 32:
            raise ValueError(f"word {word} is not 32-bit")
        bits.extend((int(word) >> (31 - k)) & 1 for k in range(32))
    return bits


def prbs7_words(count, seed=0x7F):
    """Words of 32 consecutive PRBS7 bits, the first bit in bit 31."""
    bits = prbs7(32 * count, seed)
    return [int("".join(str(bit) for bit in bits[32 * n:32 * n + 32]), 2)
            for n in range(count)]


# ---------------------------------------------------------------- thermometer
def thermometer(code):
    """Slice bits (b0, b1, b2, u0, u1, u2) of a 5-bit code.

    b0..b2 are the binary slices of weight 1, 2 and 4, u0..u2 the unary
    slices of weight 8.
    """
    if not 0 <= code <= MAX_CODE:
        raise ValueError(f"code {code} outside 0..{MAX_CODE}")
    binary = [(code >> k) & 1 for k in range(3)]
    unary = [1 if (code >> 3) > j else 0 for j in range(3)]
    return tuple(binary + unary)


# ---------------------------------------------------------------- serialisation
def lane_delays(psel, delta=0.5):
    """Logic delay of lanes 0..3 in 2 GHz cycles for first-retime phase psel."""
    if psel not in range(LANES):
        raise ValueError(f"psel {psel} outside 0..3")
    if not 0 < delta < 1:
        raise ValueError("delta must lie strictly between 0 and 1")
    advance = [math.floor((lane + 2 - psel - delta) / LANES) for lane in range(LANES)]
    return [value - min(advance) for value in advance]


def serialise(codes, psel, fill_code=MID_CODE):
    """The 24 data inputs d[0..23] of every 2 GHz cycle.

    Symbol k goes to lane k % 4 of cycle k // 4, and lane i is then delayed
    by lane_delays(psel)[i] cycles. Positions with no symbol, at the start of
    a delayed lane and at the end of the others, carry fill_code. The list
    runs until the last symbol has been sent.
    """
    delays = lane_delays(psel)
    cycles = math.ceil(len(codes) / LANES) + max(delays)
    fill_bits = thermometer(fill_code)
    frames = []
    for cycle in range(cycles):
        frame = [0] * (SLICES * LANES)
        for lane in range(LANES):
            index = LANES * (cycle - delays[lane]) + lane
            if cycle >= delays[lane] and index < len(codes):
                bits = thermometer(codes[index])
            else:
                bits = fill_bits
            for slice_index in range(SLICES):
                frame[LANES * slice_index + lane] = bits[slice_index]
        frames.append(frame)
    return frames


def frame_value(frame):
    """A frame of 24 slice bits as the integer d[23:0]."""
    if len(frame) != SLICES * LANES:
        raise ValueError(f"a frame has {SLICES * LANES} bits, not {len(frame)}")
    return sum(int(bit) << position for position, bit in enumerate(frame))


def logic_d(bits, psel, levels, taps, predecessor=0, successor=0):
    """d[23:0] of every 2 GHz cycle for a bit stream, as the logic sends it.

    Gray PAM4, the integer FFE table rule, the thermometer code and the lane
    alignment of psel. Lanes held back by the alignment carry code 16 in
    their first cycle.
    """
    symbols = gray_encode(bits)
    codes = ffe_codes_int(symbols, levels, taps, predecessor, successor)
    return [frame_value(frame) for frame in serialise(codes, psel)]


# Symbols past a compared window: the pre tap of the window's last symbol reads
# the next one, and a lane held back by the alignment sends one cycle late.
FOLLOWING_SYMBOLS = 32


def reference_frames(first_cycle, cycles, psel, levels, taps, seed=0x7F):
    """(d[23:0] of cycles first_cycle on, the PRBS7 bits behind them) of the PRBS7 source.

    The reference is built from FOLLOWING_SYMBOLS more symbols than the
    window holds, so that its last symbols have their true successors, and
    only the window's frames and bits are returned.
    """
    if first_cycle < 0 or cycles < 1:
        raise ValueError(f"window of {cycles} cycles from cycle {first_cycle}")
    window = LANES * (first_cycle + cycles)
    bits = prbs7(2 * (window + FOLLOWING_SYMBOLS), seed)
    frames = logic_d(bits, psel, levels, taps)[first_cycle:first_cycle + cycles]
    return frames, bits[:2 * window]


def psel_margin(psel, t_latest, t_earliest, clock_pin=0.0, period=500e-12):
    """Distance (s) from phase psel's edge at the first retime's clock pin to the data window.

    Times are after ck_logic. d settles at t_latest and the next word starts
    to change at t_earliest a period later. Phase k reaches the clock pin
    k*period/4 + clock_pin after ck_logic. The smaller of the two distances
    is returned, negative when the edge falls among the changes.
    """
    if not 0 <= t_earliest <= t_latest < t_earliest + period:
        raise ValueError(f"d changes from {t_earliest:.4g} to {t_latest:.4g} s, not inside one period")
    edge = psel * period / LANES + clock_pin
    after = (edge - t_latest) % period
    before = period - (t_latest - t_earliest) - after
    return min(after, before)


def choose_psel(t_latest, t_earliest, clock_pin=0.0, period=500e-12):
    """Phase (0..3) with the larger of its margins to both ends of the data window.

    Times may be in any one unit. Margins equal to a part in 1e9 of the
    period tie, and a tie goes to the lower phase.
    """
    def margin(phase):
        return round(psel_margin(phase, t_latest, t_earliest, clock_pin, period) / period, 9)

    return max(range(LANES), key=lambda phase: (margin(phase), -phase))


# ---------------------------------------------------------------- PWL sources
def pwl(values, t_first, period, edge, high):
    """PWL points (t, v) of a bit sequence with linear edges.

    The source holds values[0] from t = 0. Value n (n >= 1) is reached by an
    edge of `edge` seconds whose midpoint is t_first + n*period, so the
    crossing at high/2 falls exactly on the change time. Points are written
    only where the value changes.
    """
    if not 0 < edge < period:
        raise ValueError(f"edge {edge} must be positive and shorter than the period")
    if len(values) > 1 and t_first + period - edge / 2 <= 0:
        raise ValueError("the first edge would start before t = 0")

    level = [high if value else 0.0 for value in values]
    points = [(0.0, level[0])] if len(level) else []
    for n in range(1, len(level)):
        if level[n] != level[n - 1]:
            middle = t_first + n * period
            points.append((middle - edge / 2, level[n - 1]))
            points.append((middle + edge / 2, level[n]))
    return points


def pwl_text(points, per_line=4):
    """ngspice PWL source text with '+' continuation lines."""
    pairs = [f"{t:.12g} {v:.12g}" for t, v in points]
    lines = ["PWL("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[start:start + per_line]))
    lines.append("+ )")
    return "\n".join(lines)
