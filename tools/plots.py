#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from sign-off bench runs
# ----------------------------------------------------------------------------
"""Datasheet plots from the output folders of sign-off bench runs.

A whole sign-off run records no commit, so --commit names it. The corner
runs keep theirs in a file named commit two folders above the spec folder,
and a --commit that differs from that record is refused.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import block_runs  # noqa: E402
import corner_runs  # noqa: E402
import measure  # noqa: E402
import model_eye  # noqa: E402
import model_params  # noqa: E402
import model_runs  # noqa: E402

# ---------------------------------------------------------------- settings
CORNERS      = ("tt", "ss", "ff")
COLOURS      = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
PLOTS        = ("eye", "bathtub", "worst_case", "training", "dac_rlm")
OUT          = ROOT / "doc" / "plots"
WORK         = ROOT / "build" / "plots"
SIZE         = (6, 4)                  # inches at DPI, 600 x 400 px
DPI          = 100
CAPTION_PX   = 22                      # strip under a copied eye for its caption
MAX_EYE_PX   = (600, 800)              # height, width of an eye that is copied as it is
SCAN_STEPS   = 64                      # sampling phases a UI, as the eye searches
RLM_LIMIT    = 0.93
HEIGHT_TOL   = 0.01e-3                 # V, the printed eye figures carry two decimals in mV
TRAINING_AT  = "tt"

FIGURE = re.compile(r"^(\w+) = (.*)$")
CANDIDATE = re.compile(r"^model\.py: taps\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+smallest eye\s+(-?[\d.]+) mV$")
TRACE = re.compile(r"^trace (\d+) ([01]) (\d+) (\d+) (\d+) (\d+)$")


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- run folders
@dataclass
class Source:
    folder: Path
    commit: str


def recorded_commit(spec):
    """The commit recorded beside a run's spec folder, or None."""
    spec = Path(spec)
    for folder in (spec, spec.parent, spec.parent.parent):
        record = folder / "commit"
        if record.is_file():
            text = record.read_text().strip()
            if not text:
                raise PlotError(f"{record} is empty")
            return text
    return None


def run_commit(spec, given=None):
    recorded = recorded_commit(spec)
    if recorded and given and not recorded.startswith(given) and not given.startswith(recorded):
        raise PlotError(f"{spec} was run at commit {recorded}, not {given}")
    if not (recorded or given):
        raise PlotError(f"{spec} records no commit, so give it with --commit")
    return recorded or given


def find_sources(specs, given=None):
    """{(bench, corner): Source} over every run folder; a pair twice is refused."""
    sources = {}
    for spec in map(Path, specs):
        if not spec.is_dir():
            raise PlotError(f"no run folder {spec}")
        commit = run_commit(spec, given)
        for log in sorted(spec.glob("*/*/command.log")):
            key = (log.parent.parent.name, log.parent.name)
            if key in sources:
                raise PlotError(f"{key[0]} at {key[1]} is in both {sources[key].folder} and "
                                f"{log.parent}")
            sources[key] = Source(log.parent, commit)
    return sources


def source(sources, bench, corner):
    if (bench, corner) not in sources:
        raise PlotError(f"no run of the {bench} bench at {corner} in the run folders")
    return sources[(bench, corner)]


def commits_text(found):
    """'commit X' when every corner shares it, else each corner's."""
    commits = {corner: item.commit for corner, item in found.items()}
    if len(set(commits.values())) == 1:
        return f"commit {next(iter(commits.values()))}"
    return "commits " + ", ".join(f"{corner} {commit}" for corner, commit in commits.items())


# ---------------------------------------------------------------- figures
def read_figures(path):
    """The "name = number" figures of a bench log, as floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path} line {number}: {name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise PlotError(f"{path} line {number}: {name} is not finite")
        if name in figures:
            raise PlotError(f"{path} gives {name} twice")
        figures[name] = value
    return figures


def need(figures, names, path):
    absent = [name for name in names if name not in figures]
    if absent:
        raise PlotError(f"{path} gives no {', '.join(absent)}")
    return [figures[name] for name in names]


def whole(value, name, path):
    if value != int(value):
        raise PlotError(f"{path}: {name} = {value} is not a whole number")
    return int(value)


# ---------------------------------------------------------------- DAC seeds
def dac_seeds(path):
    """Per-seed RLM before and after the trim, from the dac bench's log."""
    figures = read_figures(path)
    seeds = whole(need(figures, ["seeds"], path)[0], "seeds", path)
    if seeds < 1:
        raise PlotError(f"{path} gives {seeds} seeds")
    before = need(figures, [f"seed{seed:02d}_rlm_untrimmed" for seed in range(1, seeds + 1)], path)
    after = need(figures, [f"seed{seed:02d}_rlm" for seed in range(1, seeds + 1)], path)
    worst = need(figures, ["rlm_trimmed_min", "rlm_untrimmed_min"], path)
    if abs(min(after) - worst[0]) > 1e-4 or abs(min(before) - worst[1]) > 1e-4:
        raise PlotError(f"{path}: the seeds' RLM disagree with rlm_trimmed_min or rlm_untrimmed_min")
    return np.arange(1, seeds + 1), np.array(before), np.array(after)


# ---------------------------------------------------------------- model eye
def tap_candidates(path):
    """The tap sets that the model bench compared, in the order of its taps folders."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("model.py: taps"):
            match = CANDIDATE.match(line.strip())
            if not match:
                raise PlotError(f"{path}: unreadable tap line {line!r}")
            found.append(tuple(int(match[k]) for k in (1, 2, 3)))
    if not found:
        raise PlotError(f"{path} lists no tap sets")
    return found


def chosen_taps(path):
    """(taps folder index, taps, figures) of the tap set the model bench chose."""
    figures = read_figures(path)
    taps = tuple(whole(value, "ffe tap", path)
                 for value in need(figures, ["ffe_pre", "ffe_main", "ffe_post"], path))
    candidates = tap_candidates(path)
    if candidates.count(taps) != 1:
        raise PlotError(f"{path}: the chosen taps {taps} are listed {candidates.count(taps)} times")
    return candidates.index(taps), taps, figures


def phase_scan(time, volts, frame, steps=SCAN_STEPS):
    """Model eye heights (V) from half a UI before the chosen phase to half a UI after.

    The eye, its latency and its phase come from model_eye.eye_1e12. Each
    other phase is the same eye read at one phase only, with the latency held
    and t_first moved by the offset. Returns the eye, the offsets (UI), the
    smallest height and the smallest height at 1e-12 of each offset.
    """
    eye = model_eye.eye_1e12(time, volts, frame.sent, model_runs.UI, frame.t_first, frame.skip)
    centre = eye["phase"] / SCAN_STEPS
    offsets = np.arange(-steps // 2, steps // 2 + 1) / steps
    heights, estimates = [], []
    for offset in offsets:
        one = model_eye.eye_1e12(time, volts, frame.sent, model_runs.UI,
                                 frame.t_first + (centre + offset) * model_runs.UI, frame.skip,
                                 phases=1, latencies=[eye["latency"]])
        heights.append(one["height_min"])
        estimates.append(one["height_1e12_min"])
    return eye, offsets, np.array(heights), np.array(estimates)


def model_scan(folder):
    """phase_scan of the model bench's chosen taps at one corner, checked against its figures.

    The heights come from the tap run on a steady supply and the estimates
    at 1e-12 from the kept taps' run with the ripple, each about its own
    chosen phase, as the bench reads them.
    """
    folder = Path(folder)
    log = folder / "command.log"
    index, taps, figures = chosen_taps(log)
    psel = whole(need(figures, ["psel"], log)[0], "psel", log)
    height, estimate = need(figures, ["model_eye_height_mv", "eye_height_1e12_mv"], log)
    try:
        params = model_params.read(folder / "model_params.txt")
        steady = measure.read_wrdata(folder / f"taps{index}" / "wave.txt", ["v_far"])
        rippled = measure.read_wrdata(folder / "rippled" / "wave.txt", ["v_far"])
    except (model_params.ParamsError, measure.MeasureError, OSError) as error:
        raise PlotError(str(error)) from error
    frame = model_runs.eye_frame(params, psel)
    _, offsets, heights, _ = phase_scan(steady["time"], steady["v_far"], frame)
    _, _, _, estimates = phase_scan(rippled["time"], rippled["v_far"], frame)

    # the scan's own eyes must be the bench's
    centre = int(np.argmin(np.abs(offsets)))
    for label, printed, value in (("eye height", height, heights[centre]),
                                  ("eye at 1e-12", estimate, estimates[centre])):
        if abs(printed * 1e-3 - value) > HEIGHT_TOL:
            raise PlotError(f"{folder}: the scan reads a {label} of {value * 1e3:.3f} mV at the "
                            f"chosen phase, the bench printed {printed:.2f} mV")
    return taps, offsets, heights, estimates


def worst_scan(folder):
    """Worst-case eye scans of the model bench's kept settings at one corner.

    The heights are on a steady supply and the estimates at 1e-12 with the
    ripple, each about its own chosen phase, and both must match the
    figures that the bench printed.
    """
    folder = Path(folder)
    log = folder / "command.log"
    figures = read_figures(log)
    names = (["ffe_pre", "ffe_main", "ffe_post"] + [f"level{k}" for k in range(4)]
             + [f"dcc_code{k}" for k in range(4)])
    settings = [whole(value, name, log) for name, value in zip(names, need(figures, names, log))]
    taps, levels, codes = tuple(settings[:3]), tuple(settings[3:7]), tuple(settings[7:])
    height, estimate = need(figures, ["pda_eye_height_mv", "pda_eye_height_1e12_mv"], log)
    try:
        params = model_params.read(folder / "model_params.txt")
        steady = model_eye.worst_eye(model_params.without_ripple(params), levels, taps, codes)
        rippled = model_eye.worst_eye(params, levels, taps, codes)
    except (model_params.ParamsError, measure.MeasureError, OSError) as error:
        raise PlotError(str(error)) from error
    for label, printed, value in (("worst-case eye", height, steady["height_min"]),
                                  ("worst-case eye at 1e-12", estimate, rippled["height_1e12_min"])):
        if abs(printed * 1e-3 - value) > HEIGHT_TOL:
            raise PlotError(f"{folder}: the {label} reads {value * 1e3:.3f} mV, the bench "
                            f"printed {printed:.2f} mV")
    return (taps, steady["offsets"] - steady["offset"], steady["smallest"],
            rippled["offsets"] - rippled["offset"], rippled["smallest_1e12"])


# ---------------------------------------------------------------- training trace
def read_trace(text):
    """Word clocks, chop states and the four codes of the testbench's trace lines."""
    rows = []
    for line in text.splitlines():
        if line.startswith("trace"):
            match = TRACE.match(line.strip())
            if not match:
                raise PlotError(f"unreadable trace line {line!r}")
            rows.append([int(value) for value in match.groups()])
    if not rows:
        raise PlotError("the bring-up printed no trace")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError("the trace's word clocks do not increase")
    if table[:, 2:].max() > 127:
        raise PlotError("a traced code lies outside 0 to 127")
    return table[:, 0], table[:, 1], table[:, 2:]


def training_run(folder, work):
    """Bring-up with the trace on the model parameters of a model bench folder."""
    folder = Path(folder)
    log = folder / "command.log"
    figures = read_figures(log)
    codes = tuple(whole(value, "dcc code", log)
                  for value in need(figures, [f"dcc_code{phase}" for phase in range(4)], log))
    clocks = whole(need(figures, ["bringup_word_clocks"], log)[0], "bringup_word_clocks", log)
    params = folder / "model_params.txt"
    if not params.is_file():
        raise PlotError(f"no file {params}")

    work = Path(work).resolve()
    try:
        image = model_runs.compile_testbench(work / "icarus")
        result = model_runs.run_bringup(image, params, work / "bringup", ["+trace"])
    except model_runs.ModelBenchError as error:
        raise PlotError(f"bring-up on the model: {error}") from error
    if result["codes"] != codes or result["bringup_word_clocks"] != clocks:
        raise PlotError(f"the traced bring-up loads {result['codes']} after "
                        f"{result['bringup_word_clocks']} word clocks, the run at {folder} "
                        f"{codes} after {clocks}")
    return read_trace((work / "bringup" / "sim.log").read_text()), result


# ---------------------------------------------------------------- drawing
def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def eye_png(source_png, text, path):
    """The lane bench's eye pixel for pixel, with a caption strip under it."""
    source_png = Path(source_png)
    if not source_png.is_file():
        raise PlotError(f"no file {source_png}")
    image = plt.imread(source_png)
    height, width = image.shape[:2]
    if height > MAX_EYE_PX[0] or width > MAX_EYE_PX[1]:
        raise PlotError(f"{source_png} is {width} x {height} px, too large to copy")
    figure = plt.figure(figsize=(width / DPI, (height + CAPTION_PX) / DPI), dpi=DPI)
    figure.figimage(image, xo=0, yo=CAPTION_PX)
    figure.text(0.01, 4 / (height + CAPTION_PX), text, fontsize=7, color="dimgray",
                ha="left", va="bottom")
    return save(figure, path)


def margin_png(scans, title, floor, text, path):
    """Smallest eye against sampling phase; scans maps a corner to
    (taps, offsets, heights, estimate offsets, estimates)."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    top = 0.0
    for corner, (taps, offsets, heights, estimate_offsets, estimates) in scans.items():
        colour = COLOURS.get(corner, "black")
        axes.plot(offsets, heights * 1e3, color=colour, lw=1.4,
                  label=f"{corner}, taps {taps[0]}, {taps[1]}, {taps[2]}")
        axes.plot(estimate_offsets, estimates * 1e3, color=colour, lw=1.0, ls="--")
        top = max(top, heights.max() * 1e3)
    axes.plot([], [], color="gray", ls="--", label="estimate at 1e-12")
    axes.axhline(0, color="gray", lw=0.6)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(floor, top * 1.15)
    axes.set_xlabel("sampling phase from the chosen one (UI)")
    axes.set_ylabel("smallest of the three eyes (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, text)
    return save(figure, path)


def training_png(trace, result, text, path):
    clocks, chop, codes = trace
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)

    # chop 1 shaded
    high = np.flatnonzero(np.diff(np.concatenate(([0], chop, [0]))))
    for start, stop in zip(high[0::2], high[1::2]):
        axes.axvspan(clocks[start], clocks[stop - 1] + 1, color="0.9", lw=0)
    for phase, width in zip(range(4), (4.0, 2.8, 1.8, 1.0)):
        axes.step(clocks, codes[:, phase], where="post", lw=width, label=f"phase {phase}")

    done = result["bringup_time"]
    axes.axvline(done, color="black", lw=0.6, ls=":")
    axes.annotate(f"done, {done} word clocks, codes {', '.join(map(str, result['codes']))}",
                  (done, codes.max()), textcoords="offset points", xytext=(-4, 6), ha="right",
                  fontsize=7)
    axes.set_xlim(0, clocks[-1] + 1)
    axes.set_ylim(codes.min() - 6, codes.max() + 8)
    axes.set_xlabel("word clocks from reset (shaded: chop 1)")
    axes.set_ylabel("corrector code")
    axes.set_title(f"Duty-loop bring-up on the model at {TRAINING_AT} (model)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, text)
    return save(figure, path)


def dac_png(seeds_by_corner, text, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    shift = {corner: 0.25 * (index - 1) for index, corner in enumerate(seeds_by_corner)}
    for corner, (seeds, before, after) in seeds_by_corner.items():
        colour = COLOURS.get(corner, "black")
        x = seeds + shift[corner]
        axes.vlines(x, before, after, color=colour, lw=0.6)
        axes.plot(x, before, "o", ms=3.5, mfc="white", color=colour)
        axes.plot(x, after, "o", ms=3.5, color=colour, label=corner)
    axes.plot([], [], "o", ms=3.5, mfc="white", color="gray", label="reset map 1, 11, 21, 31")
    axes.plot([], [], "o", ms=3.5, color="gray", label="after the trim")
    axes.axhline(RLM_LIMIT, color="black", lw=1.0)
    axes.annotate(f"limit {RLM_LIMIT}", (0.6, RLM_LIMIT), textcoords="offset points",
                  xytext=(0, 3), fontsize=7)
    last = max(seeds.max() for seeds, _, _ in seeds_by_corner.values())
    axes.set_xlim(0.3, last + 0.7)
    axes.set_xticks(range(1, last + 1))
    axes.tick_params(axis="x", labelsize=7)
    axes.set_ylim(RLM_LIMIT - 0.01, 1.0)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("RLM")
    axes.set_title("DAC RLM of each mismatch seed, before and after the level-map trim",
                   fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, text)
    return save(figure, path)


# ---------------------------------------------------------------- plots
def plot_eyes(sources, out):
    written = []
    for corner in CORNERS:
        item = source(sources, "lane", corner)
        text = f"lane bench, {corner}, schematic, run at commit {item.commit}"
        written.append(eye_png(item.folder / "eye.png", text, Path(out) / f"eye_{corner}.png"))
    return written


def plot_bathtub(sources, out):
    found = {corner: source(sources, "model", corner) for corner in CORNERS}
    scans = {corner: model_scan(item.folder) for corner, item in found.items()}
    text = (f"model bench, {' '.join(CORNERS)}, model, run at {commits_text(found)}.\nSolid: steady "
            f"supply. Dashed: {2 * block_runs.RIPPLE_AMP * 1e3:g} mVpp of "
            f"{block_runs.RIPPLE_FREQ / 1e6:g} MHz "
            f"ripple, {model_eye.NOISE_RMS * 1e3:g} mV rms noise, "
            f"{model_eye.JITTER_RMS * 1e12:g} ps rms jitter")
    scans = {corner: (taps, offsets, heights, offsets, estimates)
             for corner, (taps, offsets, heights, estimates) in scans.items()}
    return [margin_png(scans, "Model eye height against sampling phase (model)", -5, text,
                       Path(out) / "bathtub.png")]


def plot_worst_case(sources, out):
    found = {corner: source(sources, "model", corner) for corner in CORNERS}
    scans = {corner: worst_scan(item.folder) for corner, item in found.items()}
    text = (f"model bench, {' '.join(CORNERS)}, model, run at {commits_text(found)}.\nSolid: "
            f"peak distortion, steady supply. Dashed: {2 * block_runs.RIPPLE_AMP * 1e3:g} mVpp of "
            f"{block_runs.RIPPLE_FREQ / 1e6:g} MHz ripple, {model_eye.NOISE_RMS * 1e3:g} mV rms noise, "
            f"{model_eye.JITTER_RMS * 1e12:g} ps rms jitter")
    return [margin_png(scans, "Worst-case eye height against sampling phase (model)", -10, text,
                       Path(out) / "worst_case.png")]


def plot_training(sources, out, work, logic_commit):
    item = source(sources, "model", TRAINING_AT)
    trace, result = training_run(item.folder, work)
    text = (f"model bench's parameters at {TRAINING_AT}, run at commit {item.commit}. "
            f"Logic at commit {logic_commit}")
    return [training_png(trace, result, text, Path(out) / "training.png")]


def plot_dac(sources, out):
    found = {corner: source(sources, "dac", corner) for corner in CORNERS}
    seeds = {corner: dac_seeds(item.folder / "command.log") for corner, item in found.items()}
    text = f"dac bench, {' '.join(CORNERS)}, schematic, run at {commits_text(found)}"
    return [dac_png(seeds, text, Path(out) / "dac_rlm.png")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off bench runs")
    parser.add_argument("--run", action="append", required=True,
                        help="spec folder of a run, with one folder per bench and corner")
    parser.add_argument("--commit", help="commit of the runs that record none")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the bring-up run")
    args = parser.parse_args(argv)

    # before any plot is written, which would mark the tree as changed
    logic_commit = corner_runs.commit()

    try:
        sources = find_sources(args.run, args.commit)
        written = []
        if "eye" in args.only:
            written += plot_eyes(sources, args.out)
        if "bathtub" in args.only:
            written += plot_bathtub(sources, args.out)
        if "worst_case" in args.only:
            written += plot_worst_case(sources, args.out)
        if "training" in args.only:
            written += plot_training(sources, args.out, args.work, logic_commit)
        if "dac_rlm" in args.only:
            written += plot_dac(sources, args.out)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}  "
              f"{path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
