# ----------------------------------------------------------------------------
# model_params.py  Parameter file of the real-number lane model
# ----------------------------------------------------------------------------
"""Write, read and check the parameter file that tx_model reads.

The file holds one key a line followed by its values, separated by white
space, and '#' starts a comment. Single values come back as floats and
lists as lists of floats.
"""

import math
import re
from pathlib import Path

UI = 125e-12

# key, value count (None for the step response of any length)
COUNTS = {
    "vdd":             1,
    "input_duty":      4,
    "dcc_added_high":  128,
    "sense_tau":       1,
    "cmp_trip0":       4,
    "cmp_trip1":       4,
    "dac_level":       32,
    "dac_tau":         1,
    "step_dt":         1,
    "step":            None,
    "ripple_amp":      1,
    "ripple_freq":     1,
    "ripple_kt_open":  1,
    "ripple_kt_close": 1,
    "ripple_ki":       1,
}
MAX_STEP_POINTS = 1000000

# the decimal forms that the model's reader takes
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ParamsError(Exception):
    pass


# ---------------------------------------------------------------- checks
def _values(key, value):
    """The values of one key as a list of finite floats of the right count."""
    if isinstance(value, (str, bytes)):
        raise ParamsError(f"key {key!r}: {value!r} is not a number")
    items = list(value) if hasattr(value, "__len__") else [value]
    numbers = []
    for position, item in enumerate(items):
        if isinstance(item, str) and not NUMBER.fullmatch(item):
            raise ParamsError(f"key {key!r}, value {position}: {item!r} is not a finite number")
        try:
            number = float(item)
        except (TypeError, ValueError):
            raise ParamsError(f"key {key!r}, value {position}: {item!r} is not a number") from None
        if not math.isfinite(number):
            raise ParamsError(f"key {key!r}, value {position}: {item!r} is not finite")
        numbers.append(number)

    count = COUNTS[key]
    if count is None and not 2 <= len(numbers) <= MAX_STEP_POINTS:
        raise ParamsError(f"key {key!r} has {len(numbers)} values, 2 to {MAX_STEP_POINTS} expected")
    if count is not None and len(numbers) != count:
        raise ParamsError(f"key {key!r} has {len(numbers)} values, {count} expected")
    return numbers


def validate(params):
    """Checked copy of params: every key present, counts, finite, ranges."""
    unknown = sorted(set(params) - set(COUNTS))
    if unknown:
        raise ParamsError(f"unknown key(s): {', '.join(unknown)}")
    missing = [key for key in COUNTS if key not in params]
    if missing:
        raise ParamsError(f"missing key(s): {', '.join(missing)}")

    lists = {key: _values(key, params[key]) for key in COUNTS}

    # ranges
    positive = ["vdd", "sense_tau", "dac_tau", "step_dt"]
    for key in positive:
        if lists[key][0] <= 0:
            raise ParamsError(f"key {key!r} is {lists[key][0]}, not positive")
    for phase, duty in enumerate(lists["input_duty"]):
        if not 0 < duty < 1:
            raise ParamsError(f"input_duty of phase {phase} is {duty}, outside 0 to 1")
    for key in ("ripple_amp", "ripple_freq"):
        if lists[key][0] < 0:
            raise ParamsError(f"key {key!r} is {lists[key][0]}, negative")
    for key in ("ripple_kt_open", "ripple_kt_close"):
        if lists["ripple_amp"][0] * abs(lists[key][0]) >= UI / 2:
            raise ParamsError(f"ripple_amp * {key} reaches half a UI")

    # corrector table
    table = lists["dcc_added_high"]
    if table[0] != 0:
        raise ParamsError(f"dcc_added_high of code 0 is {table[0]}, not 0")
    for code in range(1, len(table)):
        if table[code] < table[code - 1]:
            raise ParamsError(f"dcc_added_high is not monotonic: code {code - 1} gives "
                              f"{table[code - 1]} s and code {code} gives {table[code]} s")

    return {key: numbers[0] if COUNTS[key] == 1 else numbers for key, numbers in lists.items()}


def without_ripple(params):
    """A copy of params on a steady supply, the ripple's amplitude 0."""
    return {**params, "ripple_amp": 0.0}


# ---------------------------------------------------------------- file
def write(path, params, comment=None):
    """Check params and write them to path, one key a line."""
    checked = validate(params)
    lines = []
    if comment:
        lines += [f"# {line}" for line in comment.splitlines()]
    width = max(len(key) for key in COUNTS)
    for key in COUNTS:
        values = checked[key] if COUNTS[key] != 1 else [checked[key]]
        lines.append(f"{key:<{width}} " + " ".join(repr(value) for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return checked


def read(path):
    """Read and check a parameter file. Errors name the file, line and key."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")

    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in COUNTS:
            raise ParamsError(f"{path} line {number}: unknown key {key!r}")
        if key in params:
            raise ParamsError(f"{path} line {number}: key {key!r} is given twice")
        try:
            params[key] = _values(key, values)
        except ParamsError as error:
            raise ParamsError(f"{path} line {number}: {error}") from None

    try:
        return validate(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
