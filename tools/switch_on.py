# ----------------------------------------------------------------------------
# switch_on.py  v_on of one DAC cell from a DC run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import measure  # noqa: E402

DECK       = ROOT / "bench" / "v_on.sp"
MARKER     = "v_on_done"
NETLISTS   = "v_on_netlists.spice"
STIMULUS   = "v_on_stimulus.spice"
DATA       = "v_on.dat"
GATE_STEP  = 1e-3                 # V


def stimulus_text(corner, vdd):
    return (f"* v_on sweep at {corner}, written by switch_on.py\n"
            f".param sweep_stop={vdd:.6g} sweep_step={GATE_STEP:g}\n")


def read(folder, vdd):
    """v_on (V) from the sweep that the deck wrote in folder."""
    data = measure.read_wrdata(Path(folder) / DATA, ["gate", "current"])
    return measure.switch_on_voltage(data["gate"], data["current"], vdd)


def v_on(env, folder=None):
    """Run bench/v_on.sp at the bench's corner in its own folder and return v_on (V)."""
    folder = Path(folder) if folder else env["workdir"] / "v_on"
    folder.mkdir(parents=True, exist_ok=True)
    benchdeck.write_netlists(env, folder / NETLISTS, kit=False)
    (folder / STIMULUS).write_text(stimulus_text(env["corner"], env["vdd"]))
    (folder / DATA).unlink(missing_ok=True)
    benchdeck.run_ngspice(DECK, folder, MARKER)
    return read(folder, env["vdd"])
