# ----------------------------------------------------------------------------
# test_model.py  Self-test of the real-number lane model in Icarus
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model_eye  # noqa: E402
import model_params  # noqa: E402
import stimulus  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.txt"
SOURCES = [ROOT / "model" / "tx_model.sv", ROOT / "tb" / "tx_model_tb.sv"]
PERIOD = 500e-12
UI = 125e-12
CK_LOGIC_DELAY = 20e-12
FILL_CODE = 16
SAME_TIME = 0.5e-15
SYMBOLS = 64


# ---------------------------------------------------------------- simulator
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The compiled model and bench."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be tested")
    image = tmp_path_factory.mktemp("model") / "tx_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return image


def simulate(image, *plusargs, cwd):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, cwd=cwd, timeout=120)
    return result.returncode, result.stdout + result.stderr


def variant(tmp_path, name="params.txt", **changes):
    params = model_params.read(CASE)
    params.update(changes)
    path = tmp_path / name
    model_params.write(path, params)
    return path, model_params.read(path)


# ---------------------------------------------------------------- reference
def window_slot(symbol, psel):
    """Slot of the window that carries symbol m, from the clock edges alone.

    The bench drives frame f at rising ck_logic f, CK_LOGIC_DELAY after ck0.
    The first retime samples on the next rising edge of phase psel, the
    complementary retime on the next rising edge of phase lane + 2 after
    that, and the window opens two UI later.
    """
    lane = symbol % 4
    frame = symbol // 4 + stimulus.lane_delays(psel)[lane]
    edge = 4 * frame + psel
    if edge * UI < frame * PERIOD + CK_LOGIC_DELAY:
        edge += 4
    second = edge + 1
    while second % 4 != (lane + 2) % 4:
        second += 1
    return second + 2


def channel_reference(params, slot_codes, dcc_codes, times):
    """v_far and v_near of the channel sum at the given times."""
    amp, freq = params["ripple_amp"], params["ripple_freq"]
    ripple = lambda t: amp * math.sin(2 * math.pi * freq * t)
    levels = params["dac_level"]

    def width(lane, codes):
        duty = params["input_duty"][(lane + 3) % 4] + params["dcc_added_high"][codes[(lane + 3) % 4]] / PERIOD
        return duty * PERIOD - UI

    def closing_time(nominal):
        return nominal + params["ripple_kt_close"] * ripple(nominal)

    # window edges (time, order, lane, opens, level), the logic's reset code 64 until slot 2
    start_codes = (64, 64, 64, 64)
    edges = [(max(0.0, closing_time(width(3, start_codes) - UI)), -1, 3, False, 0.0)]
    slots = int(times[-1] / UI) + 2
    for k in range(slots):
        lane = k % 4
        opening = max(0.0, k * UI + params["ripple_kt_open"] * ripple(k * UI))
        level = levels[slot_codes.get(k, FILL_CODE)] * (1 + params["ripple_ki"] * ripple(opening))
        closing = closing_time(k * UI + width(lane, dcc_codes if k >= 2 else start_codes))
        edges.append((opening, 2 * k, lane, True, level))
        edges.append((closing, 2 * k + 1, lane, False, 0.0))
    edges.sort()

    # target level steps, edges closer than SAME_TIME taken together
    start = levels[FILL_CODE]
    open_level = {3: start}
    target = start
    steps = []
    index = 0
    while index < len(edges):
        first = edges[index][0]
        while index < len(edges) and edges[index][0] <= first + SAME_TIME:
            _, _, lane, opens, level = edges[index]
            if opens:
                open_level[lane] = level
            else:
                open_level.pop(lane, None)
            index += 1
        level = sum(open_level.values()) / len(open_level) if open_level else 0.0
        if level != target:
            steps.append((first, level - target))
        target = level

    step = np.array(params["step"])
    grid = params["step_dt"] * np.arange(len(step))
    far = np.full(len(times), start * step[-1])
    near = np.full(len(times), start)
    for time, size in steps:
        age = times - time
        far += size * np.interp(age, grid, step, left=0.0, right=step[-1])
        near += size * np.where(age > 0, 1 - np.exp(-np.maximum(age, 0) / params["dac_tau"]), 0.0)
    return far, near


def run_channel(bench, tmp_path, psel, params_path, dcc=(0, 0, 0, 0), symbols=SYMBOLS, seed=3,
                extra=(), codes=None):
    if codes is None:
        rng = np.random.default_rng(seed)
        codes = [int(code) for code in rng.integers(0, 32, symbols)]
    frames = stimulus.serialise(codes, psel)
    words = [sum(bit << position for position, bit in enumerate(frame)) for frame in frames]
    frames_path = tmp_path / f"frames{psel}.hex"
    frames_path.write_text("".join(f"{word:06x}\n" for word in words))
    wave = tmp_path / f"wave{psel}.txt"
    start = window_slot(0, psel) * UI - 1e-9
    stop_ps = int((len(frames) + 6) * PERIOD * 1e12)

    rc, text = simulate(bench, "+test=channel", f"+model_params={params_path}",
                        f"+frames={frames_path}", f"+frame_count={len(frames)}", f"+stop_ps={stop_ps}",
                        f"+psel={psel}", f"+model_wave={wave}", f"+model_wave_start={start}",
                        *[f"+dcc{k}={code}" for k, code in enumerate(dcc)], *extra, cwd=tmp_path)
    assert rc == 0, text
    wave = measure.read_wrdata(wave, ["v_far", "v_near"])
    wave["text"] = text
    return codes, wave


# ---------------------------------------------------------------- channel and alignment
@pytest.mark.parametrize("psel", [0, 1, 2, 3])
def test_channel_sum_in_symbol_order(bench, tmp_path, psel):
    params = model_params.read(CASE)
    codes, wave = run_channel(bench, tmp_path, psel, CASE)

    # the logic's lane delays put every symbol in the slot after the last
    slots = [window_slot(m, psel) for m in range(SYMBOLS)]
    assert slots == list(range(slots[0], slots[0] + SYMBOLS))
    in_order = {slots[0] + m: code for m, code in enumerate(codes)}

    far, near = channel_reference(params, in_order, (0, 0, 0, 0), wave["time"])
    assert np.max(np.abs(wave["v_far"] - far)) < 2e-6
    assert np.max(np.abs(wave["v_near"] - near)) < 2e-6

    # symbols left in their logic frames, as with no retimer latency, differ by far
    if psel != 1:
        scrambled = {}
        for m, code in enumerate(codes):
            frame = m // 4 + stimulus.lane_delays(psel)[m % 4]
            scrambled[slots[0] + 4 * frame + m % 4] = code
        wrong, _ = channel_reference(params, scrambled, (0, 0, 0, 0), wave["time"])
        assert np.max(np.abs(wave["v_far"] - wrong)) > 0.05


def test_far_end_summed_from_the_steps_file_is_the_model_s(bench, tmp_path):
    params = model_params.read(CASE)
    steps = tmp_path / "steps.txt"
    _, wave = run_channel(bench, tmp_path, 2, CASE, extra=[f"+model_steps={steps}"])
    initial, times, sizes = model_eye.read_steps(steps)
    assert initial == params["dac_level"][FILL_CODE]
    assert len(times) > SYMBOLS // 2
    far = model_eye.far_from_steps(wave["time"], initial, times, sizes, params["step"],
                                   params["step_dt"])
    # the wave file prints ten digits
    assert np.max(np.abs(far - wave["v_far"])) < 1e-10
    assert np.max(np.abs(wave["v_far"] - wave["v_far"][0])) > 0.05


def test_far_and_near_end_sampled_between_wave_lines(bench, tmp_path):
    params = model_params.read(CASE)
    probe = 4063.4e-12
    codes, wave = run_channel(bench, tmp_path, 3, CASE, symbols=16, extra=["+probe_ps=4063.4"])
    slots = [window_slot(m, 3) for m in range(len(codes))]
    far, near = channel_reference(params, {slots[0] + m: code for m, code in enumerate(codes)},
                                  (0, 0, 0, 0), np.array([probe]))
    figures = dict(line.split(" = ") for line in wave["text"].splitlines() if " = " in line)
    assert abs(float(figures["probe_far"]) - far[0]) < 2e-6
    assert abs(float(figures["probe_near"]) - near[0]) < 2e-6
    assert abs(far[0] - np.interp(probe, wave["time"], wave["v_far"])) < 0.01


def test_model_eye_from_the_wave_file(bench, tmp_path):
    """PRBS7 in Gray PAM4 through the model, read by model_eye."""
    sent = stimulus.gray_encode(stimulus.prbs7(2 * 128))
    codes = [stimulus.LEVELS_SPAN30[symbol] for symbol in sent]
    t_first = window_slot(0, 0) * UI
    stop = t_first + len(codes) * UI
    _, wave = run_channel(bench, tmp_path, 0, CASE, codes=codes, extra=[f"+model_wave_stop={stop}"])
    wave_path = tmp_path / "wave0.txt"
    result = model_eye.wave_eye(wave_path, sent, UI, t_first, skip_symbols=12)

    params = model_params.read(CASE)
    slots = {window_slot(0, 0) + m: code for m, code in enumerate(codes)}
    far, _ = channel_reference(params, slots, (0, 0, 0, 0), wave["time"])
    expected = measure.eye(wave["time"], far, sent, UI, t_first, 12)
    assert result["heights"] == pytest.approx(expected["heights"], abs=1e-5)
    assert (result["latency"], result["phase"]) == (expected["latency"], expected["phase"])

    # sampled after the channel's 150 ps delay, within two UI of it
    delay = (result["latency"] + result["phase"] / 64) * UI
    assert 150e-12 < delay < 150e-12 + 2 * UI
    assert 0.05 < result["height_min"] < 0.9 * 10 * 0.4 / 31
    assert result["height_1e12_min"] < result["height_min"] - 2 * 7.03 * 1e-3


def test_channel_with_ripple_and_uneven_windows(bench, tmp_path):
    path, params = variant(tmp_path, input_duty=[0.5, 0.51, 0.49, 0.5],
                           ripple_amp=0.0175, ripple_kt_open=2e-10, ripple_kt_close=-1e-10,
                           ripple_ki=0.5)
    dcc = (0, 10, 20, 5)
    codes, wave = run_channel(bench, tmp_path, 3, path, dcc=dcc, symbols=40)
    slots = [window_slot(m, 3) for m in range(len(codes))]
    in_order = {slots[0] + m: code for m, code in enumerate(codes)}

    far, near = channel_reference(params, in_order, dcc, wave["time"])
    assert np.max(np.abs(wave["v_far"] - far)) < 2e-6
    assert np.max(np.abs(wave["v_near"] - near)) < 2e-6

    # the ripple and the overlaps move the wave by more than the tolerance
    plain, _ = channel_reference(model_params.read(CASE), in_order, (0, 0, 0, 0), wave["time"])
    assert np.max(np.abs(wave["v_far"] - plain)) > 1e-3


def test_ripple_moves_each_window_edge_by_its_own_sensitivity(bench, tmp_path):
    """Windows of 0.8 UI with gaps between them, so every edge is a step of the target.

    The opening edges are held still and the closing edges move by up to
    17.5 ps, which the step times must show at each edge's own time.
    """
    path, params = variant(tmp_path, input_duty=[0.45] * 4, ripple_amp=0.0175,
                           ripple_kt_open=0.0, ripple_kt_close=1e-9, ripple_ki=0.0)
    steps = tmp_path / "steps.txt"
    codes, _ = run_channel(bench, tmp_path, 1, path, symbols=48, extra=[f"+model_steps={steps}"])
    _, times, sizes = model_eye.read_steps(steps)
    assert np.all(sizes != 0.0)

    amp, freq = params["ripple_amp"], params["ripple_freq"]
    width = 0.45 * PERIOD - UI
    first = window_slot(0, 1)
    slots = np.arange(first, first + len(codes))
    nominal = slots * UI + width
    openings = slots * UI
    closings = nominal + params["ripple_kt_close"] * amp * np.sin(2 * np.pi * freq * nominal)

    # steps alternate opening, closing in each slot
    start = int(np.argmin(np.abs(times - openings[0])))
    edges = times[start:start + 2 * len(slots)]
    assert edges.size == 2 * len(slots)
    assert np.max(np.abs(edges[0::2] - openings)) < 2e-15
    assert np.max(np.abs(edges[1::2] - closings)) < 2e-15

    # the ripple must move the closings by far more than the tolerance, and
    # the same sensitivity on the openings must not fit
    widths = edges[1::2] - edges[0::2]
    assert np.max(widths) - np.min(widths) > 20e-12
    swapped = openings + params["ripple_kt_close"] * amp * np.sin(2 * np.pi * freq * openings)
    assert np.max(np.abs(edges[0::2] - swapped)) > 5e-12


def test_comments_blank_lines_and_line_ends(bench, tmp_path):
    """A file with comments, tabs, blank lines and CR LF line ends reads as the plain one."""
    lines = []
    for number, line in enumerate(CASE.read_text().splitlines()):
        if line.startswith("#"):
            continue
        key, *values = line.split()
        text = f"{key}\t" + "  ".join(values)
        lines.append(text + ("  # measured" if number % 2 else "#measured"))
        lines.append("   # note")
        lines.append("")
    commented = tmp_path / "commented.txt"
    commented.write_bytes("\r\n".join(lines).encode())

    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _, plain = run_channel(bench, first, 2, CASE, symbols=16)
    _, noted = run_channel(bench, second, 2, commented, symbols=16)
    assert np.array_equal(plain["v_far"], noted["v_far"])
    assert np.array_equal(plain["v_near"], noted["v_near"])


def test_wave_start_and_stop(bench, tmp_path):
    wave = tmp_path / "wave.txt"
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={CASE}",
                        f"+model_wave={wave}", "+model_wave_start=1.5e-9",
                        "+model_wave_stop=2.5e-9", cwd=tmp_path)
    assert rc == 0, text
    lines = wave.read_text().splitlines()
    assert lines[0].split() == ["time_s", "v_far", "v_near"]
    times = [float(line.split()[0]) for line in lines[1:]]
    assert len(times) == 1001
    assert times[0] == pytest.approx(1.5e-9, abs=1e-18)
    assert times[-1] == pytest.approx(2.5e-9, abs=1e-18)
    assert np.allclose(np.diff(times), 1e-12, rtol=1e-9)


def test_wave_step_keeps_every_second_line(bench, tmp_path):
    waves = {}
    for spacing in (1, 2):
        path = tmp_path / f"wave{spacing}.txt"
        rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={CASE}",
                            f"+model_wave={path}", "+model_wave_start=1.5e-9",
                            "+model_wave_stop=2.5e-9", f"+model_wave_step_ps={spacing}", cwd=tmp_path)
        assert rc == 0, text
        waves[spacing] = measure.read_wrdata(path, ["v_far", "v_near"])
    assert len(waves[2]["time"]) == 501
    assert np.allclose(np.diff(waves[2]["time"]), 2e-12, rtol=1e-9)
    for name in ("time", "v_far", "v_near"):
        assert np.array_equal(waves[2][name], waves[1][name][::2])


@pytest.mark.parametrize("spacing", ["0", "-2"])
def test_wave_step_below_one_picosecond_is_refused(bench, tmp_path, spacing):
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={CASE}",
                        f"+model_wave={tmp_path / 'wave.txt'}", f"+model_wave_step_ps={spacing}",
                        cwd=tmp_path)
    assert rc != 0, text
    assert "FATAL" in text and "model_wave_step_ps" in text, text


# ---------------------------------------------------------------- comparator and sense
def test_comparator_latches_on_rising_edge_only(bench, tmp_path):
    rc, text = simulate(bench, "+test=latch", f"+model_params={CASE}", cwd=tmp_path)
    assert rc == 0, text
    assert "10 checks, 0 failures" in text


def settle_ratio(fraction):
    """t/tau where two equal poles reach fraction of a step."""
    low, high = 0.0, 50.0
    for _ in range(200):
        middle = (low + high) / 2
        if 1 - math.exp(-middle) * (1 + middle) < fraction:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("fraction", [0.5, 0.99])
def test_sense_settles_through_two_poles(bench, tmp_path, fraction):
    base = model_params.read(CASE)
    start, code = 64, 100
    step = 2 * (base["dcc_added_high"][code] - base["dcc_added_high"][start]) / PERIOD * base["vdd"]
    trips = list(base["cmp_trip0"])
    trips[0] = 2 * base["dcc_added_high"][start] / PERIOD * base["vdd"] + fraction * step
    path, params = variant(tmp_path, cmp_trip0=trips)

    tau = params["sense_tau"]
    expected = settle_ratio(fraction) * tau
    assert settle_ratio(0.99) == pytest.approx(6.638, abs=1e-3)
    rc, text = simulate(bench, "+test=sense", f"+model_params={path}", f"+dcc0={start}", f"+sense_code={code}",
                        "+step_ps=5000", f"+from_ps={int(0.8 * expected * 1e12)}",
                        f"+to_ps={int(1.2 * expected * 1e12)}", "+pulse_ps=5", cwd=tmp_path)
    assert rc == 0, text
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(figures["sense_before_s"]) < expected <= float(figures["sense_cross_s"])


# ---------------------------------------------------------------- bad inputs
@pytest.mark.parametrize("fault, message", [
    ("thermometer", "lane 1 unary bits (slices 3, 4, 5) = 010 are not a thermometer code"),
    ("unknown_d", "d = "),
    ("unknown_dcc", "dcc2 = "),
    ("unknown_chop", "chop is unknown"),
    ("unknown_psel", "psel = "),
    ("floating", "checks_on is unknown"),
    ("dac_code", "DAC code 32 outside 0..31"),
    ("dcc_code", "corrector code 128 outside 0..127"),
])
def test_bad_input_stops_the_run(bench, tmp_path, fault, message):
    rc, text = simulate(bench, "+test=fault", f"+fault={fault}", f"+model_params={CASE}", cwd=tmp_path)
    assert rc != 0, text
    assert "FATAL" in text and message in text, text
    assert "fault passed" not in text


def test_unknown_inputs_pass_while_checks_are_off(bench, tmp_path):
    rc, text = simulate(bench, "+test=fault", "+fault=before_checks", f"+model_params={CASE}",
                        cwd=tmp_path)
    assert rc == 0, text
    assert "fault passed" in text


def test_window_widened_at_run_time_stops_the_run(bench, tmp_path):
    path, _ = variant(tmp_path, input_duty=[0.5, 0.6, 0.5, 0.5])
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc == 0, text
    rc, text = simulate(bench, "+test=fault", "+fault=wide_window", f"+model_params={path}",
                        cwd=tmp_path)
    assert rc != 0, text
    assert "window of lane 2" in text and "outside 0 to 1.50 UI" in text, text


def window_figures(text):
    figures = dict(line.split(" = ") for line in text.splitlines() if line.startswith("model_"))
    return int(figures["model_narrow_windows"]), float(figures["model_shortest_window_ui"])


def test_window_under_half_a_ui_is_counted(bench, tmp_path):
    """The bench drives code 0 from slot 2 to the run's last slot, 41.

    40 % gives 0.60 UI. 35.4 % on phase 3 (ss at code 0) gives lane 0 windows
    of 0.416 UI in slots 4 to 40, after 0.57 UI at the reset code in slot 0.
    """
    path, _ = variant(tmp_path, input_duty=[0.40] * 4)
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc == 0 and "fault passed" in text, text
    assert window_figures(text) == (0, pytest.approx(0.6))

    path, _ = variant(tmp_path, name="narrower.txt", input_duty=[0.40, 0.40, 0.40, 0.354])
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc == 0 and "fault passed" in text, text
    assert "FATAL" not in text, text
    assert "window of lane 0 is 52.00 ps (0.416 UI), the first under 0.50 UI" in text, text
    assert window_figures(text) == (10, pytest.approx(0.416))


def test_window_of_no_length_stops_the_run(bench, tmp_path):
    """24 % on phase 3 gives 0.11 UI at the reset code, counted, then -0.04 UI at code 0."""
    path, _ = variant(tmp_path, input_duty=[0.40, 0.40, 0.40, 0.24])
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc != 0, text
    assert "FATAL" in text and "window of lane 0 is -5.00 ps" in text, text
    assert "outside 0 to 1.50 UI" in text, text
    assert "fault passed" not in text
    assert window_figures(text)[0] == 1


# ---------------------------------------------------------------- bad parameter files
def edited(tmp_path, edit):
    """The case file with one edit applied to its lines (key -> words)."""
    lines = {}
    for line in CASE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = line.split()
            lines[words[0]] = words[1:]
    edit(lines)
    path = tmp_path / "edited.txt"
    path.write_text("".join(f"{key} {' '.join(words)}\n" for key, words in lines.items()))
    return path


def drop(key):
    return lambda lines: lines.pop(key)


def replace(key, position, word):
    return lambda lines: lines[key].__setitem__(position, word)


def swap(key, first, second):
    def edit(lines):
        lines[key][first], lines[key][second] = lines[key][second], lines[key][first]
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop("sense_tau"), "key 'sense_tau' is missing"),
    (lambda lines: lines["dac_level"].pop(), "key 'dac_level' has 31 values, 32 expected"),
    (lambda lines: lines["input_duty"].append("0.5"), "key 'input_duty' has 5 values, 4 expected"),
    (lambda lines: lines.__setitem__("step", ["0"]), "key 'step' has 1 values, 2 to"),
    (replace("vdd", 0, "nan"), "value 'nan' of key 'vdd' is not a finite number"),
    (replace("dac_tau", 0, "inf"), "value 'inf' of key 'dac_tau' is not a finite number"),
    (replace("cmp_trip1", 2, "1e400"), "value '1e400' of key 'cmp_trip1' is not a finite number"),
    (replace("vdd", 0, "0.7V"), "value '0.7V' of key 'vdd' is not a finite number"),
    (swap("dcc_added_high", 63, 64), "dcc_added_high is not monotonic, code 63"),
    (replace("dcc_added_high", 0, "1e-13"), "dcc_added_high of code 0 is"),
    (lambda lines: lines.__setitem__("vdd_ripple", ["1"]), "unknown key 'vdd_ripple'"),
    (replace("input_duty", 1, "0.2"), "window of lane 2"),
    (replace("input_duty", 3, "0.64"), "window of lane 0"),
    (lambda lines: lines.update(ripple_amp=["0.0175"], ripple_kt_open=["4e-9"]),
     "ripple_amp * ripple_kt_open"),
    (lambda lines: lines.update(ripple_amp=["0.0175"], ripple_kt_close=["-4e-9"]),
     "ripple_amp * ripple_kt_close"),
])
def test_bad_parameter_file_stops_the_run(bench, tmp_path, edit, message):
    path = edited(tmp_path, edit)
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc != 0, text
    assert "FATAL" in text and message in text, text
    if "window" not in message:
        assert str(path) in text, text


def test_duplicate_key_stops_the_run(bench, tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(CASE.read_text() + "vdd 0.7\n")
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc != 0 and "key 'vdd' is given twice" in text and str(path) in text, text


def test_missing_parameter_file_stops_the_run(bench, tmp_path):
    path = tmp_path / "absent.txt"
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={path}", cwd=tmp_path)
    assert rc != 0 and "cannot open parameter file" in text and str(path) in text, text

    rc, text = simulate(bench, "+test=fault", "+fault=none", cwd=tmp_path)
    assert rc != 0 and "no parameter file, give +model_params=FILE" in text, text


def test_case_file_runs_clean(bench, tmp_path):
    rc, text = simulate(bench, "+test=fault", "+fault=none", f"+model_params={CASE}", cwd=tmp_path)
    assert rc == 0 and "fault passed" in text, text
