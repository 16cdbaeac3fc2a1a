# ----------------------------------------------------------------------------
# decks.py  Bench deck lines and a stand-in deck runner for tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH.parent / "tools"))

import block_runs  # noqa: E402


def deck_lines(name):
    """The lines of a bench deck with its continuation lines joined."""
    lines = []
    for line in (BENCH / name).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def fake_deck(monkeypatch, workdir, log_text, data_text=None):
    """Stand in for block_runs.run_deck: write the log and, if given, the data."""
    def run_deck(env, name):
        (workdir / f"{name}.log").write_text(log_text)
        if data_text is None:
            raise block_runs.BlockError(f"{name}: ngspice failed")
        (workdir / f"{name}.dat").write_text(data_text)
        return 1.0
    monkeypatch.setattr(block_runs, "run_deck", run_deck)
