#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# level_trim.py  RLM and the level-map trim of the DAC
# ----------------------------------------------------------------------------
"""RLM of four PAM4 levels, and the level map that gives the best RLM.

RLM follows IEEE 802.3 clause 120D.3.1.2: with V0 < V1 < V2 < V3 the level
means and Vmid = (V0 + V3) / 2, ES1 = (V1 - Vmid) / (V0 - Vmid),
ES2 = (V2 - Vmid) / (V3 - Vmid) and RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2).
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass

CODES       = 32
SPANS       = range(27, 32)       # top code minus bottom code
RESET_MAP   = (1, 11, 21, 31)
RLM_LIMIT   = 0.93


class TrimError(Exception):
    pass


# ---------------------------------------------------------------- RLM
def rlm(levels):
    """RLM of four level means (V), lowest symbol first.

    Inner levels out of order give a low or negative RLM, not an error,
    so that a broken DAC still yields its figure.
    """
    values = _checked(levels, 4, "level means")
    v0, v1, v2, v3 = values
    if not v0 < v3:
        raise TrimError(f"the top level of {values} is not above the bottom one")
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def map_rlm(code_levels, level_map):
    """RLM of a level map on the measured level of each code."""
    values = _checked(code_levels, CODES, "code levels")
    codes = _checked_map(level_map)
    return rlm([values[code] for code in codes])


def _checked(values, count, what):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise TrimError(f"{what} are not all numbers") from None
    if len(values) != count:
        raise TrimError(f"{count} {what} expected, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"{what} hold a value that is not finite")
    return values


def _checked_map(level_map):
    codes = list(level_map)
    if len(codes) != 4 or any(int(code) != code or not 0 <= code < CODES for code in codes):
        raise TrimError(f"{level_map} is not four codes 0..{CODES - 1}")
    return [int(code) for code in codes]


# ---------------------------------------------------------------- trim
@dataclass
class Trim:
    level_map: tuple
    rlm: float
    span: int
    meets: bool


def trim(code_levels, limit=RLM_LIMIT, spans=SPANS):
    """The level map with the best RLM over every map of the allowed spans.

    Every bottom code, top code at an allowed span and pair of inner codes
    between them is tried. A tie on RLM goes to the larger span, because its
    steps are larger, then to the lower codes, so the result does not depend
    on the order of the search. When no map reaches limit, the best is still
    returned, with meets false.
    """
    values = _checked(code_levels, CODES, "code levels")
    best_key, best = None, None
    for span in spans:
        for bottom in range(0, CODES - span):
            top = bottom + span
            for inner1, inner2 in itertools.combinations(range(bottom + 1, top), 2):
                levels = (values[bottom], values[inner1], values[inner2], values[top])
                if not levels[0] < levels[1] < levels[2] < levels[3]:
                    continue
                figure = rlm(levels)
                key = (round(figure, 12), span, -bottom, -inner1, -inner2)
                if best_key is None or key > best_key:
                    best_key, best = key, (bottom, inner1, inner2, top, figure)
    if best is None:
        raise TrimError("no level map of the allowed spans has rising levels")
    bottom, inner1, inner2, top, figure = best
    return Trim((bottom, inner1, inner2, top), figure, top - bottom, figure >= limit)


def trimmed_map(code_levels):
    """The four level codes that the trim keeps for 32 measured code levels.

    The result may miss the RLM limit; trim() says whether it meets it.
    """
    return trim(code_levels).level_map


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("levels", nargs=CODES, type=float, help="level of code 0 to 31 (V)")
    args = parser.parse_args(argv)
    try:
        found = trim(args.levels)
    except TrimError as error:
        print(f"level_trim.py: {error}", file=sys.stderr)
        return 1
    print("level_map = " + " ".join(str(code) for code in found.level_map))
    print(f"rlm = {found.rlm:.4f}")
    print(f"span = {found.span}")
    if not found.meets:
        print(f"level_trim.py: the best map misses RLM {RLM_LIMIT}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
