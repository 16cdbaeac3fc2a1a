# ----------------------------------------------------------------------------
# test_plots.py  Run folders, figures and scans of the datasheet plots
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_eye  # noqa: E402
import model_params  # noqa: E402
import model_runs  # noqa: E402
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
UI = 125e-12


# ---------------------------------------------------------------- figures
def test_dac_seeds_in_seed_order():
    seeds, before, after = plots.dac_seeds(CASES / "dac_command.log")
    assert list(seeds) == [1, 2, 3]
    assert list(before) == [0.9832, 0.9976, 0.9660]
    assert list(after) == [0.9885, 0.9976, 0.9783]


@pytest.mark.parametrize("case", ["dac_garbled.log", "dac_missing_seed.log",
                                  "dac_worst_disagrees.log", "absent.log"])
def test_a_bad_dac_log_fails(case):
    with pytest.raises(PlotError):
        plots.dac_seeds(CASES / case)


def test_a_figure_given_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("seeds = 3\nseeds = 3\n")
    with pytest.raises(PlotError, match="twice"):
        plots.read_figures(log)


def test_chosen_taps_by_the_printed_taps_not_the_largest_eye():
    index, taps, figures = plots.chosen_taps(CASES / "model_command.log")
    assert (index, taps) == (3, (-3, 103, -22))
    assert figures["psel"] == 3


def test_chosen_taps_absent_from_the_list_fail(tmp_path):
    log = tmp_path / "command.log"
    text = (CASES / "model_command.log").read_text()
    log.write_text(text.replace("ffe_main = 103", "ffe_main = 99"))
    with pytest.raises(PlotError, match="listed 0 times"):
        plots.chosen_taps(log)
    log.write_text(text.replace("smallest eye   35.70", "smallest eye  35.7O"))
    with pytest.raises(PlotError, match="unreadable"):
        plots.chosen_taps(log)


# ---------------------------------------------------------------- trace
def test_trace_rows_skip_the_figures():
    clocks, chop, codes = plots.read_trace((CASES / "bringup_trace.log").read_text())
    assert list(clocks) == [0, 1, 2, 3, 5]
    assert list(chop) == [0, 0, 0, 1, 1]
    assert list(codes[:, 0]) == [64, 64, 96, 80, 88]
    assert list(codes[:, 3]) == [64, 64, 96, 64, 97]


@pytest.mark.parametrize("text", [(CASES / "trace_garbled.log").read_text(),
                                  (CASES / "trace_repeated.log").read_text(),
                                  "done = 1\n"])
def test_a_bad_trace_fails(text):
    with pytest.raises(PlotError):
        plots.read_trace(text)


# ---------------------------------------------------------------- run folders
def make_run(root, benches):
    for bench, corner in benches:
        folder = root / "sim" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("cpu_seconds = 1\n")
    return root / "sim" / "spec"


def test_commit_recorded_beside_the_run_folder(tmp_path):
    spec = make_run(tmp_path, [("dac", "tt")])
    (tmp_path / "commit").write_text("1a2b3c4\n")
    sources = plots.find_sources([spec])
    assert sources[("dac", "tt")].commit == "1a2b3c4"
    assert sources[("dac", "tt")].folder == spec / "dac" / "tt"
    assert plots.run_commit(spec, "1a2b3c4") == "1a2b3c4"
    with pytest.raises(PlotError, match="not 9f9f9f9"):
        plots.run_commit(spec, "9f9f9f9")


def test_a_run_without_a_commit_needs_one_given(tmp_path):
    spec = make_run(tmp_path, [("dac", "tt")])
    with pytest.raises(PlotError, match="--commit"):
        plots.find_sources([spec])
    assert plots.find_sources([spec], "54695fd")[("dac", "tt")].commit == "54695fd"


def test_a_bench_in_two_runs_or_in_none_fails(tmp_path):
    first = make_run(tmp_path / "a", [("dac", "tt"), ("lane", "ss")])
    second = make_run(tmp_path / "b", [("dac", "tt")])
    with pytest.raises(PlotError, match="in both"):
        plots.find_sources([first, second], "54695fd")
    sources = plots.find_sources([first], "54695fd")
    with pytest.raises(PlotError, match="no run of the dac bench at ff"):
        plots.source(sources, "dac", "ff")
    with pytest.raises(PlotError, match="no run folder"):
        plots.find_sources([tmp_path / "absent"], "54695fd")


def test_commits_of_mixed_runs_are_named_per_corner():
    same = {"tt": plots.Source(Path("a"), "1a2b"), "ss": plots.Source(Path("b"), "1a2b")}
    assert plots.commits_text(same) == "commit 1a2b"
    mixed = {"tt": plots.Source(Path("a"), "1a2b"), "ss": plots.Source(Path("b"), "3c4d")}
    assert plots.commits_text(mixed) == "commits tt 1a2b, ss 3c4d"


# ---------------------------------------------------------------- eye copy
def test_eye_is_copied_pixel_for_pixel_above_its_caption(tmp_path):
    import matplotlib.pyplot as plt
    image = np.zeros((40, 60, 4))
    image[..., 3] = 1.0
    image[:20, :, 0] = 1.0
    plt.imsave(tmp_path / "eye.png", image)
    out = plots.eye_png(tmp_path / "eye.png", "lane bench, tt", tmp_path / "eye_tt.png")
    copied = plt.imread(out)
    assert copied.shape[:2] == (40 + plots.CAPTION_PX, 60)
    assert np.allclose(copied[:40, :, :3], plt.imread(tmp_path / "eye.png")[..., :3])
    with pytest.raises(PlotError):
        plots.eye_png(tmp_path / "absent.png", "x", tmp_path / "x.png")


# ---------------------------------------------------------------- phase scan
LEVELS = np.array([-0.3, -0.1, 0.1, 0.3])


def skewed_wave(symbols):
    """Each level peaks at mid-slot and 0.8 of the next step is made in the first quarter UI."""
    levels = LEVELS[symbols]
    knots = np.concatenate([np.arange(len(symbols)) + 0.5, np.arange(len(symbols) - 1) + 0.75])
    values = np.concatenate([levels, levels[:-1] + 0.8 * np.diff(levels)])
    order = np.argsort(knots)
    time = np.arange(len(symbols) * 128) * UI / 128
    return time, np.interp(time, knots[order] * UI, values[order])


def own_share(phase):
    """Share of a slot's own level in its sample at a phase (UI) of the skewed wave."""
    def arrived(tau):
        return np.where(tau <= 0.25, 3.2 * tau, 0.8 + 0.2 * (tau - 0.25) / 0.75)
    return np.where(phase <= 0.5, arrived(phase + 0.5), 1 - arrived(phase - 0.5))


def test_scan_follows_the_ramps_of_a_known_eye():
    symbols = np.random.default_rng(7).integers(0, 4, 200)
    time, volts = skewed_wave(symbols)
    frame = model_runs.EyeFrame(0, [], list(symbols), 0.0, 0.0, time[-1], 10)
    eye, offsets, heights, estimates = plots.phase_scan(time, volts, frame)

    # With share x of its own level and the rest from a neighbour at the far
    # outer level, each eye is 0.8 x - 0.6 V: 0.2 V at mid-slot, 0.093 V half
    # a UI before it and -0.493 V half a UI after.
    assert eye["phase"] == 32 and eye["latency"] == 0
    assert offsets[0] == -0.5 and offsets[-1] == 0.5
    expected = 0.8 * own_share(0.5 + offsets) - 0.6
    assert np.allclose(heights, expected, atol=1e-9)
    assert heights[0] == pytest.approx(0.0933, abs=1e-4)
    assert heights[-1] == pytest.approx(-0.4933, abs=1e-4)

    centre = np.argmin(np.abs(offsets))
    closing = 2 * model_eye.Q_1E12 * model_eye.NOISE_RMS
    assert estimates[centre] == pytest.approx(eye["height_1e12_min"], abs=1e-12)
    assert np.all(estimates <= heights - closing + 1e-9)


def test_model_scan_refuses_a_missing_wave(tmp_path):
    shutil.copy(CASES / "model_command.log", tmp_path / "command.log")
    shutil.copy(ROOT / "tests" / "cases" / "model_params.txt", tmp_path / "model_params.txt")
    with pytest.raises(PlotError, match="wave"):
        plots.model_scan(tmp_path)


# ---------------------------------------------------------------- worst-case scan
def worst_case_run(folder, height_shift=0.0, drop=None):
    params = ROOT / "tests" / "cases" / "model_params.txt"
    shutil.copy(params, folder / "model_params.txt")
    taps, levels, codes = (-3, 103, -22), (2, 11, 20, 29), (83, 84, 83, 82)
    steady = model_eye.worst_eye(model_params.read(params), levels, taps, codes)
    lines = {"ffe_pre": taps[0], "ffe_main": taps[1], "ffe_post": taps[2],
             "pda_eye_height_mv": f"{steady['height_min'] * 1e3 + height_shift:.2f}",
             "pda_eye_height_1e12_mv": f"{steady['height_1e12_min'] * 1e3:.2f}"}
    lines.update({f"level{k}": level for k, level in enumerate(levels)})
    lines.update({f"dcc_code{k}": code for k, code in enumerate(codes)})
    lines.pop(drop, None)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    return steady


def test_worst_scan_centres_on_the_printed_eye(tmp_path):
    steady = worst_case_run(tmp_path)
    taps, offsets, heights, ripple_offsets, estimates = plots.worst_scan(tmp_path)
    assert taps == (-3, 103, -22)
    centre = int(np.argmin(np.abs(offsets)))
    assert offsets[centre] == 0.0
    assert heights[centre] == pytest.approx(steady["height_min"], abs=1e-15)
    assert estimates[int(np.argmin(np.abs(ripple_offsets)))] == pytest.approx(
        steady["height_1e12_min"], abs=1e-15)


@pytest.mark.parametrize("shift, drop", [(0.05, None), (0.0, "pda_eye_height_1e12_mv"),
                                         (0.0, "level2")])
def test_worst_scan_refuses_a_run_it_cannot_match(tmp_path, shift, drop):
    worst_case_run(tmp_path, shift, drop)
    with pytest.raises(PlotError):
        plots.worst_scan(tmp_path)


def test_worst_scan_refuses_missing_parameters(tmp_path):
    worst_case_run(tmp_path)
    (tmp_path / "model_params.txt").unlink()
    with pytest.raises(PlotError):
        plots.worst_scan(tmp_path)
