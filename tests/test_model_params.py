# ----------------------------------------------------------------------------
# test_model_params.py  Tests of the model parameter file
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_params  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_params.txt"


def base():
    return model_params.read(CASE)


# ---------------------------------------------------------------- round trip
def test_case_file_reads_with_every_count():
    params = base()
    assert set(params) == set(model_params.COUNTS)
    assert params["vdd"] == 0.7
    assert len(params["input_duty"]) == 4
    assert len(params["dcc_added_high"]) == 128
    assert len(params["dac_level"]) == 32
    assert len(params["step"]) == 3000
    assert params["dcc_added_high"][100] == pytest.approx(30e-12)
    assert params["dac_level"][0] == pytest.approx(-0.2)


def test_write_then_read_gives_the_same_values(tmp_path):
    params = base()
    params["step"] = np.array(params["step"])
    params["sense_tau"] = [5.3e-9]
    path = tmp_path / "params.txt"
    model_params.write(path, params, comment="tt corner\nfrom block runs")
    again = model_params.read(path)
    assert again["sense_tau"] == 5.3e-9
    for key in model_params.COUNTS:
        assert np.array_equal(np.atleast_1d(again[key]), np.atleast_1d(base()[key] if key != "sense_tau" else 5.3e-9))
    text = path.read_text().splitlines()
    assert text[0] == "# tt corner" and text[1] == "# from block runs"
    assert sum(1 for line in text if not line.startswith("#")) == len(model_params.COUNTS)


def test_comments_and_blank_lines_are_skipped(tmp_path):
    lines = ["# header", ""]
    for line in CASE.read_text().splitlines():
        if not line.startswith("#"):
            lines += [line + "   # trailing note", "  ", "\t# indented comment"]
    path = tmp_path / "noted.txt"
    path.write_text("\r\n".join(lines))
    assert model_params.read(path) == base()


# ---------------------------------------------------------------- writer checks
@pytest.mark.parametrize("key, value, message", [
    ("dac_level", [0.1] * 31, "'dac_level' has 31 values, 32 expected"),
    ("input_duty", [0.5] * 5, "'input_duty' has 5 values, 4 expected"),
    ("step", [0.0], "'step' has 1 values"),
    ("vdd", math.nan, "not finite"),
    ("dac_tau", math.inf, "not finite"),
    ("vdd", "0.7", "not a number"),
    ("vdd", -0.7, "'vdd' is -0.7, not positive"),
    ("sense_tau", 0.0, "'sense_tau' is 0.0, not positive"),
    ("input_duty", [0.5, 1.0, 0.5, 0.5], "input_duty of phase 1"),
    ("ripple_amp", -0.01, "'ripple_amp' is -0.01, negative"),
    ("ripple_kt_open", 4e-9, "ripple_amp \\* ripple_kt_open reaches half a UI"),
    ("ripple_kt_close", -4e-9, "ripple_amp \\* ripple_kt_close reaches half a UI"),
])
def test_write_rejects_bad_values(tmp_path, key, value, message):
    params = base()
    params["ripple_amp"] = 0.0175
    params[key] = value
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.write(tmp_path / "params.txt", params)
    assert not (tmp_path / "params.txt").exists()


def test_write_rejects_missing_and_unknown_keys(tmp_path):
    params = base()
    del params["sense_tau"]
    with pytest.raises(model_params.ParamsError, match="missing key.*sense_tau"):
        model_params.write(tmp_path / "params.txt", params)
    params = base()
    params["vdd_ripple"] = 1.0
    with pytest.raises(model_params.ParamsError, match="unknown key.*vdd_ripple"):
        model_params.write(tmp_path / "params.txt", params)


@pytest.mark.parametrize("first, second", [(63, 64), (126, 127), (1, 2)])
def test_non_monotonic_corrector_table_fails(first, second):
    params = base()
    table = list(params["dcc_added_high"])
    table[first], table[second] = table[second], table[first]
    params["dcc_added_high"] = table
    with pytest.raises(model_params.ParamsError, match=f"not monotonic: code {first} "):
        model_params.validate(params)


def test_corrector_table_must_start_at_zero():
    params = base()
    params["dcc_added_high"] = [1e-13] + list(params["dcc_added_high"][1:])
    with pytest.raises(model_params.ParamsError, match="code 0 is 1e-13"):
        model_params.validate(params)


def test_flat_corrector_table_is_monotonic():
    params = base()
    params["dcc_added_high"] = [0.0] * 128
    assert model_params.validate(params)["dcc_added_high"] == [0.0] * 128


# ---------------------------------------------------------------- reader checks
def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("vdd             0.7", "vdd             nan", "line 4: key 'vdd', value 0: 'nan' is not a finite number"),
    ("vdd             0.7", "vdd             inf", "'inf' is not a finite number"),
    ("vdd             0.7", "vdd             1e400", "'1e400' is not finite"),
    ("vdd             0.7", "vdd             0.7V", "'0.7V' is not a finite number"),
    ("vdd             0.7", "vdd             1_0", "'1_0' is not a finite number"),
    ("vdd             0.7", "vdd             0x10", "'0x10' is not a finite number"),
    ("vdd             0.7", "vdd", "key 'vdd' has 0 values, 1 expected"),
    ("input_duty      0.5 0.5 0.5 0.5", "input_duty      0.5 0.5 0.5", "'input_duty' has 3 values, 4 expected"),
    ("sense_tau       1e-09\n", "", "missing key.*sense_tau"),
    ("vdd             0.7", "vdd             0.7\nvdd 0.7", "line 5: key 'vdd' is given twice"),
    ("vdd             0.7", "vdd             0.7\nvdd_ripple 1", "line 5: unknown key 'vdd_ripple'"),
])
def test_read_rejects_bad_files_naming_file_and_key(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(model_params.ParamsError, match=message) as error:
        model_params.read(path)
    assert str(path) in str(error.value)


def test_read_rejects_a_missing_file(tmp_path):
    with pytest.raises(model_params.ParamsError, match="no parameter file"):
        model_params.read(tmp_path / "absent.txt")
