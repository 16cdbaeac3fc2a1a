# ----------------------------------------------------------------------------
# test_lane_deck.py  Operating-point run and held state of the lane deck
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import lane  # noqa: E402

DECK_TEXT = lane.DECK.read_text()


# ---------------------------------------------------------------- operating-point deck
def test_operating_point_deck_uses_the_default_solver():
    text = lane.operating_point_deck(DECK_TEXT)
    options = [line for line in text.splitlines() if line.lower().startswith(".options")]
    assert options and all("klu" not in line.lower() and "reltol" not in line.lower()
                           for line in options)
    assert "gminsteps=0" in options[0] and "rshunt=1e12" in options[0]


def test_operating_point_deck_runs_to_time_zero_only():
    lines = lane.operating_point_deck(DECK_TEXT).splitlines()
    assert [line for line in lines if line.lower().startswith(".tran")] == [".tran 1p 1p"]
    assert "write lane_op.raw" in lines
    assert lines.count(f"echo {lane.OP_MARKER}") == 1
    assert lines[-1] == ".end"


def test_operating_point_deck_keeps_the_circuit_and_drops_the_state():
    text = lane.operating_point_deck(DECK_TEXT)
    assert "Xlane vdda vdds vddc vddm 0" in text and "Xch   txp txn rxp rxn 0 channel" in text
    assert text.count(".ic v(") == DECK_TEXT.count(".ic v(")
    assert f".include {lane.STATE_FILE}" not in text
    assert ".save" not in text and "+ v(xlane" not in text
    assert "wrdata" not in text


def test_operating_point_deck_takes_the_extracted_drivers():
    includes = [line.split()[-1] for line in lane.operating_point_deck(DECK_TEXT).splitlines()
                if line.lower().startswith(".include")]
    assert includes == [lane.OP_NETLISTS, lane.OP_STIMULUS]
    assert f".include {lane.NETLISTS}" in DECK_TEXT


def test_operating_point_deck_needs_a_tran_line():
    with pytest.raises(benchdeck.BenchError):
        lane.operating_point_deck(DECK_TEXT.replace(".tran", "* tran"))


# ---------------------------------------------------------------- held state
def test_held_nodes_of_the_deck():
    held = lane.held_nodes(DECK_TEXT)
    assert len(held) == 24
    assert "xlane.xslice3.dcb0" in held


def test_state_holds_lane_nodes_only():
    voltages = {"xlane.xslice0.sp0": 0.123456789012345678, "ck0": 0.7, "vddl": 0.699, "vdda": 0.699, "vddm": 0.699,
                "xsup.vpkg": 0.6995, "xch.xpkgp.s1a": 0.01, "rxp": 0.02, "txn": 0.3,
                "n.xlane.xslice0.xcomp0.np4#t": 0.0, "xlane.xslice0.dt0": 0.0,
                "xdrv_d9.n_a_1": 0.7, "xdrv_ph0.x_pm_invx4_asap7_75t_r%y.3": 0.0}
    lines = lane.state_text(voltages, {"xlane.xslice0.dt0"}).splitlines()
    held = [line for line in lines if line.startswith(".ic")]
    assert held == [".ic v(xlane.xslice0.sp0)=0.1234567890123457", ".ic v(ck0)=0.7"]


def test_state_leaves_the_correctors_and_their_codes_free():
    voltages = {"xlane.xclocks.xdcc2.load6": 0.665, "dcc2_6": 0.665, "xlane.xclocks.raw2": 0.0,
                "xlane.xclocks.xrampbias.vbp": 0.31}
    held = [line for line in lane.state_text(voltages, set()).splitlines() if line.startswith(".ic")]
    assert held == [".ic v(xlane.xclocks.raw2)=0", ".ic v(xlane.xclocks.xrampbias.vbp)=0.31"]


def test_codes_and_psel_are_inverted_ahead_of_their_kit_inverters():
    text = lane.stimulus_text([[0] * 24] * 4, [lane.RESET_CODE] * 4, 2, [200e-12] * 24, 0.7, 2e-9)
    sources = [line.split() for line in text.splitlines() if line.startswith("Vdcc1_")]
    assert [words[1] for words in sources] == [f"dccin1_{bit}" for bit in range(7)]
    assert [float(words[-1]) for words in sources] == [0.7] * 6 + [0.0]
    psel = {line.split()[1]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("Vpsel")}
    assert psel == {"pselin0": 0.7, "pselin1": 0.0}


def test_every_code_bit_and_psel_passes_a_kit_inverter_on_the_die_supply():
    drivers = {line.split()[4]: line.split() for line in DECK_TEXT.splitlines()
               if line.startswith("Xdrv_") and len(line.split()) == 6}
    nets = ["psel0", "psel1"] + [f"dcc{phase}_{bit}" for phase in range(4) for bit in range(7)]
    for net in nets:
        assert drivers[net][2] == "vddl" and drivers[net][5].startswith("INV")


def test_state_without_lane_nodes_fails():
    with pytest.raises(benchdeck.BenchError):
        lane.state_text({"vddl": 0.7, "rxp": 0.0}, set())


def test_fine_deck_changes_only_the_largest_step():
    fine = lane.fine_deck(DECK_TEXT, "1.5p")
    tran = [line for line in fine.splitlines() if line.lower().startswith(".tran")]
    assert tran == [".tran 1p 25.2n 0 1.5p"]
    assert len(fine.splitlines()) == len(DECK_TEXT.splitlines())


def test_fine_deck_without_one_tran_line_fails():
    with pytest.raises(benchdeck.BenchError):
        lane.fine_deck(DECK_TEXT.replace(".tran 1p 25.2n 0 2.5p", ".tran 1p 25.2n"), "1.5p")
    with pytest.raises(benchdeck.BenchError):
        lane.fine_deck(DECK_TEXT + "\n.tran 1p 1n 0 2p\n", "1.5p")


def test_largest_step_of_the_deck_and_of_its_fine_copy():
    assert lane.largest_step(DECK_TEXT) == pytest.approx(2.5e-12)
    assert lane.largest_step(lane.fine_deck(DECK_TEXT, "1.5p")) == pytest.approx(1.5e-12)
    with pytest.raises(benchdeck.BenchError):
        lane.largest_step(DECK_TEXT.replace(".tran 1p 25.2n 0 2.5p", ".tran 1p 25.2n"))


# ---------------------------------------------------------------- forced first frames
def data_points(text):
    """PWL points (t, v) of each data source of a stimulus, by bit."""
    joined = text.replace("\n+", "")
    sources = re.findall(r"^Vd(\d+) din\d+ 0 PWL\(([^)]*)\)", joined, flags=re.MULTILINE)
    points = {}
    for bit, body in sources:
        values = [float(word) for word in body.split()]
        points[int(bit)] = list(zip(values[0::2], values[1::2]))
    return points


def first_levels(points, count):
    """Volts over the first count frames of a source that changes at every frame."""
    return [points[0][1]] + [points[2 * n][1] for n in range(1, count)]


@pytest.mark.parametrize("pattern, even, odd", [("zeros", 0x000000, 0x000000),
                                                 ("ones", 0xFFFFFF, 0xFFFFFF),
                                                 ("alternating", 0x555555, 0xAAAAAA)])
def test_pattern_frames(pattern, even, odd):
    frames = lane.pattern_frames(pattern, 5)
    values = [sum(bit << index for index, bit in enumerate(frame)) for frame in frames]
    assert values == [even, odd, even, odd, even]


def test_alternating_stimulus_starts_with_its_first_frames():
    frames = lane.pattern_frames("alternating", 8)
    text = lane.stimulus_text(frames, [lane.RESET_CODE] * 4, 0, [200e-12] * 24, 0.7, 2e-9)
    points = data_points(text)
    assert sorted(points) == list(range(24))
    for bit in range(24):
        expected = [0.7 * (1 - frames[n][bit]) for n in range(4)]
        assert first_levels(points[bit], 4) == pytest.approx(expected)


@pytest.mark.parametrize("pattern, volts", [("zeros", 0.7), ("ones", 0.0)])
def test_constant_stimulus_holds_one_level(pattern, volts):
    text = lane.stimulus_text(lane.pattern_frames(pattern, 8), [lane.RESET_CODE] * 4,
                              0, [200e-12] * 24, 0.7, 2e-9)
    points = data_points(text)
    assert sorted(points) == list(range(24))
    assert all(source == [(0.0, volts)] for source in points.values())


def test_garbled_pattern_name_fails():
    with pytest.raises(benchdeck.BenchError, match="no frame pattern 'alternate'"):
        lane.pattern_frames("alternate", 4)
    with pytest.raises(SystemExit):
        lane.parse_arguments(["--first-frames", "zeroes", "--start-only"])


def test_start_only_needs_a_pattern_and_a_pattern_needs_start_only():
    with pytest.raises(SystemExit):
        lane.parse_arguments(["--start-only"])
    with pytest.raises(SystemExit):
        lane.parse_arguments(["--first-frames", "ones"])
    args = lane.parse_arguments(["--first-frames", "ones", "--start-only"])
    assert args.start_only and args.first_frames == ["ones"]
    args = lane.parse_arguments(["--start-only", "--first-frames", "zeros", "alternating"])
    assert args.first_frames == ["zeros", "alternating"]
    assert not lane.parse_arguments([]).start_only


def test_start_deck_stops_early_and_keeps_its_step():
    tran = [line for line in lane.start_deck(DECK_TEXT, lane.START_STOP).splitlines()
            if line.lower().startswith(".tran")]
    assert tran == [".tran 1p 200p 0 2.5p"]


# ---------------------------------------------------------------- step ladder
def fake_runs(monkeypatch, outcomes):
    """run_ngspice stand-in: each run writes its log and aborts or passes as listed."""
    runs = []

    def run(deck, workdir, marker):
        deck = Path(deck)
        runs.append(lane.largest_step(deck.read_text()))
        outcome = outcomes[len(runs) - 1]
        (Path(workdir) / f"{deck.stem}.log").write_text(outcome)
        if outcome != "done":
            raise benchdeck.BenchError(f"ngspice exited 1; see {deck.stem}.log")
    monkeypatch.setattr(lane, "run_ngspice", run)
    return runs


def test_transient_steps_down_after_each_abort(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Timestep too small", "timestep too small", "done"])
    assert lane.run_transient(tmp_path) == pytest.approx(1.5e-12)
    assert runs == pytest.approx([2.5e-12, 2e-12, 1.5e-12])


def test_transient_stops_at_the_first_run_that_finishes(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Timestep too small", "done", "done"])
    assert lane.run_transient(tmp_path) == pytest.approx(2e-12)
    assert runs == pytest.approx([2.5e-12, 2e-12])


def test_transient_other_failure_is_not_retried(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["singular matrix in the operating point", "done", "done"])
    with pytest.raises(benchdeck.BenchError, match="ngspice exited"):
        lane.run_transient(tmp_path)
    assert len(runs) == 1


def test_transient_aborting_at_every_step_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["timestep too small"] * 3)
    with pytest.raises(benchdeck.BenchError, match="every largest step down to 1.5 ps"):
        lane.run_transient(tmp_path)


# ---------------------------------------------------------------- data timed from ck_logic
TIMING = lane.logic_timing.Timing("typical", 221.46e-12, 179.92e-12, 10e-12, 0, 169.92e-12)


def test_bit_offsets_span_the_flow_window_after_the_lead():
    offsets = lane.bit_offsets(TIMING, 40e-12)
    assert offsets[0] == pytest.approx(219.92e-12)
    assert offsets[23] == pytest.approx(261.46e-12)
    assert all(later > earlier for earlier, later in zip(offsets, offsets[1:]))


def test_data_source_changes_offset_after_the_phase_edge():
    points = lane.data_points([0, 1, 1, 0], 0.7, 200e-12)
    middles = [(points[n][0] + points[n + 1][0]) / 2 for n in range(1, len(points), 2)]
    assert middles == pytest.approx([lane.PHASE_START + 200e-12, lane.PHASE_START + 200e-12 + 2 * lane.CYCLE])


def test_a_data_offset_before_t_zero_fails():
    with pytest.raises(benchdeck.BenchError):
        lane.data_points([0, 1], 0.7, 50e-12)


def retime_data(select_delay, early, late, vdd=0.7, cycles=6):
    """ck_logic, cksel and two data bits, each crossing vdd/2 at the times given."""
    time = np.arange(0.0, cycles * lane.CYCLE, 0.5e-12)
    edge = lambda t0: np.clip((time - t0) / 2e-12 + 0.5, 0, 1)

    def clock(delay):
        return sum(edge(n * lane.CYCLE + delay) - edge(n * lane.CYCLE + delay + lane.CYCLE / 2)
                   for n in range(cycles)) * vdd

    def toggling(delay):
        level = np.zeros_like(time)
        for n in range(cycles):
            level = np.abs(level - edge(n * lane.CYCLE + delay))
        return level * vdd

    data = {"time": time, "ck_logic": clock(20e-12), "xlane.cksel": clock(20e-12 + select_delay)}
    for bit in range(24):
        data[f"d{bit}"] = toggling(20e-12 + (early if bit == 0 else late))
    return data


def test_retime_figures_known_answer():
    # psel 3 edge 385 ps after ck_logic, data changing 180 and 220 ps after it
    data = retime_data(3 * lane.UI + 10e-12, 180e-12, 220e-12)
    timing = lane.logic_timing.Timing("typical", 220e-12, 180e-12, 8e-12, 3, 0.0)
    figures = lane.retime_figures(data, 0.7, 3, timing)
    assert float(figures["d_early_ps"]) == pytest.approx(180.0, abs=0.05)
    assert float(figures["d_late_ps"]) == pytest.approx(220.0, abs=0.05)
    assert float(figures["clock_pin_ps"]) == pytest.approx(10.0, abs=0.05)
    assert float(figures["clock_pin_diff_ps"]) == pytest.approx(2.0, abs=0.05)
    assert float(figures["retime_setup_ps"]) == pytest.approx(165.0, abs=0.05)
    assert float(figures["retime_hold_ps"]) == pytest.approx(295.0, abs=0.05)
    assert float(figures["retime_margin_ps"]) == pytest.approx(165.0, abs=0.05)


def test_retime_figures_with_the_edge_near_the_next_word():
    # psel 0 edge 160 ps after ck_logic: 20 ps before the next word starts to change
    data = retime_data(160e-12, 180e-12, 220e-12)
    timing = lane.logic_timing.Timing("typical", 220e-12, 180e-12, 160e-12, 0, 0.0)
    figures = lane.retime_figures(data, 0.7, 0, timing)
    assert float(figures["retime_hold_ps"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["retime_setup_ps"]) == pytest.approx(440.0, abs=0.05)
    assert float(figures["retime_margin_ps"]) == pytest.approx(20.0, abs=0.05)


# ---------------------------------------------------------------- window gates and weights
def _window_gates(path):
    found = re.findall(r"^X\w+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+pulse_and\s+(logic=\d.*stack=\d.*drive=14)$",
                       path.read_text(), re.M)
    return {" ".join(line.split()) for line in found}


def test_every_copy_of_the_window_gate_has_the_lane_sizes():
    lane = _window_gates(ROOT / "spice" / "tx_lane.spice")
    assert lane == {benchdeck.WINDOW_GATE}
    for deck in ("dcc_slice.sp", "window_copy.sp", "model_load.sp", "dac_gates.spice"):
        assert _window_gates(ROOT / "bench" / deck) == lane, deck


def test_bench_weights_are_the_lane_weights():
    text = (ROOT / "spice" / "tx_lane.spice").read_text()
    weights = [int(found) for found in re.findall(r"^Xslice\d .* slice weight=(\d+)$", text, re.M)]
    assert tuple(weights) == benchdeck.WEIGHTS


def test_every_sized_pulse_and_sets_all_three_sizes():
    decks = list((ROOT / "bench").glob("*.sp")) + list((ROOT / "bench").glob("*.spice"))
    decks += list((ROOT / "spice").glob("*.spice"))
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.split()
            if "pulse_and" not in words or not any("=" in word for word in words):
                continue
            sizes = {word.split("=")[0] for word in words if "=" in word}
            assert sizes == {"logic", "stack", "drive"}, f"{deck.name}: {line}"
