# ----------------------------------------------------------------------------
# test_logic_runs.py  Figures, model assertions and nominal model parameters
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_runs  # noqa: E402
import model_params  # noqa: E402


# ---------------------------------------------------------------- results
def test_figures_add_up_across_modules():
    text = "checks = 12\nfailures = 0\nFAIL something = 3 x\nchecks = 5\nfailures = 2\n"
    figures = logic_runs.read_figures(text, ["checks", "failures"], "case")
    assert figures == {"checks": 17, "failures": 2}


@pytest.mark.parametrize("text", ["", "checks = 12\n", "checks = twelve\nfailures = 0\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic_runs.BenchError):
        logic_runs.read_figures(text, ["checks", "failures"], "case")


# ---------------------------------------------------------------- model assertions
WINDOW_FATAL = ("FATAL: /x/model/tx_model.sv:524: tx_model: window of lane 3 is 190.20 ps "
                "(1.522 UI), outside 0 to 1.50 UI at 440750.000 ps")


def test_lane_assertion_is_a_failed_case():
    assert logic_runs.model_assertion("checks = 3\n" + WINDOW_FATAL).startswith("window of lane 3")
    figures = logic_runs.stopped_figures(["checks", "failures", "flagged", "bringup_word_clocks"])
    assert figures == {"checks": 1, "failures": 1, "flagged": 0, "stopped": 1,
                       "bringup_word_clocks": logic_runs.BRINGUP_NOT_DONE}


@pytest.mark.parametrize("text", [
    "FATAL: m.sv:118: tx_model: parameter file p.txt: line 3 is not finite",
    "FATAL: m.sv:208: tx_model: no parameter file, give +model_params=FILE",
    "FATAL: m.sv:211: tx_model: cannot open parameter file p.txt",
    "FATAL: m.sv:702: tx_model: +model_wave_start is not a finite number",
    "FATAL: m.sv:462: tx_model: 4 channel steps pending at 1.0 ps",
    "FATAL: m.sv:492: tx_model: window edge queue full at 1.0 ps",
    "Segmentation fault", ""])
def test_set_up_errors_are_no_lane_assertion(text):
    assert logic_runs.model_assertion(text) is None


# ---------------------------------------------------------------- nominal parameters
def test_offset_sets_opposite_trip_points():
    params = logic_runs.model_parameters(offset=(0.02, -0.01, 0.0, 0.005))
    assert params["cmp_trip0"] == [-0.02, 0.01, -0.0, -0.005]
    assert params["cmp_trip1"] == [0.02, -0.01, 0.0, 0.005]
    model_params.validate(params)
