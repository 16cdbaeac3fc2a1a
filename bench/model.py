#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Lane model trained at the corner: taps, bring-up, eye
# ----------------------------------------------------------------------------
"""Model bench of the transmit lane at one corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import block_runs  # noqa: E402
import kitcells  # noqa: E402
import logic_timing  # noqa: E402
import measure  # noqa: E402
import model_eye  # noqa: E402
import model_params  # noqa: E402
from benchdeck import BenchError  # noqa: E402
from model_runs import ModelBenchError, run_corner  # noqa: E402


def worst_case(training):
    """Worst-case eyes of the kept settings, on a steady supply and with the ripple."""
    params = model_params.read(training.params)
    settings = (training.levels, training.taps, training.dcc_codes)
    return (model_eye.worst_eye(model_params.without_ripple(params), *settings),
            model_eye.worst_eye(params, *settings))


def figures(training):
    """Printed figures of a corner, as {name: text}."""
    bringup, eye = training.bringup, training.eye
    cpu_worst = 0.0
    lines = {
        "bringup_word_clocks":      f"{bringup['bringup_word_clocks']}",
        "bringup_done":             f"{bringup['done']}",
        "bringup_flags":            f"{bringup['flags']}",
        "bringup_time_read":        f"{bringup['bringup_time']}",
        "model_narrow_windows":     f"{bringup['model_narrow_windows']}",
        "model_shortest_window_ui": f"{training.shortest_window:.4f}",
    }
    if eye is not None:
        rippled = training.rippled_eye
        lines.update({
            "eye_height_1e12_mv":         f"{rippled['height_1e12_min'] * 1e3:.2f}",
            "noise_rms_mv":               f"{model_eye.NOISE_RMS * 1e3:g}",
            "jitter_rms_ps":              f"{model_eye.JITTER_RMS * 1e12:g}",
            "model_eye_height_mv":        f"{eye['height_min'] * 1e3:.2f}",
            "model_eye_width_ui":         f"{eye['width_min']:.3f}",
            "model_eye_height_ripple_mv": f"{rippled['height_min'] * 1e3:.2f}",
            "model_eye_width_ripple_ui":  f"{rippled['width_min']:.3f}",
        })
        before = benchdeck.cpu_seconds()
        steady_worst, rippled_worst = worst_case(training)
        cpu_worst = benchdeck.cpu_seconds() - before
        lines.update({
            "pda_eye_height_mv":          f"{steady_worst['height_min'] * 1e3:.2f}",
            "pda_eye_width_ui":           f"{steady_worst['width_min']:.3f}",
            "pda_eye_height_ripple_mv":   f"{rippled_worst['height_min'] * 1e3:.2f}",
            "pda_eye_height_1e12_mv":     f"{rippled_worst['height_1e12_min'] * 1e3:.2f}",
            "pda_cursors":                f"{steady_worst['cursors']}",
        })
    for phase in range(4):
        lines[f"dcc_code{phase}"] = f"{training.dcc_codes[phase]}"
    for chop in (0, 1):
        for phase in range(4):
            lines[f"dcc_chop{chop}_code{phase}"] = f"{bringup[f'code_chop{chop}_{phase}']}"
    lines.update({
        "ffe_pre":              f"{training.taps[0]}",
        "ffe_main":             f"{training.taps[1]}",
        "ffe_post":             f"{training.taps[2]}",
        "ffe_sets_compared":    f"{len(training.candidates)}",
        "psel":                 f"{training.psel}",
        "trip_chop0_mv":        f"{training.sense['cmp_trip0'][0] * 1e3:.3f}",
        "trip_chop1_mv":        f"{training.sense['cmp_trip1'][0] * 1e3:.3f}",
        "sense_tau_ns":         f"{training.sense['sense_tau'] * 1e9:.3f}",
    })
    trim = training.blocks["trim"]
    for index, code in enumerate(training.levels):
        lines[f"level{index}"] = f"{code}"
    lines["level_span"] = f"{trim.span}"
    lines["level_rlm_model"] = f"{trim.rlm:.4f}"
    lines.update(block_runs.figures(training.blocks))
    lines["cpu_seconds_comparator"] = f"{training.blocks['cpu_comparator']:.1f}"
    lines["cpu_seconds_icarus"] = f"{training.blocks['cpu_icarus']:.1f}"
    lines["cpu_seconds_pda"] = f"{cpu_worst:.1f}"
    return lines


def main():
    env = benchdeck.environment()
    training = run_corner(env, logic_timing.at_corner(env["corner"]).psel)
    if training.eye is None:
        print(f"model.py: bring-up did not end done ({training.bringup['bringup_word_clocks']} "
              "word clocks), so no taps were chosen and no eye is printed", file=sys.stderr)
    for (taps, eye) in training.candidates:
        print(f"model.py: taps {taps[0]:4d} {taps[1]:4d} {taps[2]:4d}  smallest eye "
              f"{eye['height_min'] * 1e3:7.2f} mV", file=sys.stderr)
    for name, value in figures(training).items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelBenchError, BenchError, block_runs.BlockError, measure.MeasureError,
            model_params.ParamsError, kitcells.KitCellError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
