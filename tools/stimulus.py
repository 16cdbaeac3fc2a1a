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


def choose_psel(t_rtl, period=500e-12):
    """Phase (0..3) nearest the middle of the data window starting at t_rtl.

    Phase k rises k*period/4 after ck0. Distances are taken modulo the
    period, and a tie goes to the lower phase.
    """
    middle = t_rtl + period / 2

    def distance(phase):
        offset = (phase * period / LANES - middle) % period
        return min(offset, period - offset)

    return min(range(LANES), key=distance)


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
