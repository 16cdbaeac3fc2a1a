# ----------------------------------------------------------------------------
# decks.py  Bench deck lines for the deck tests
# ----------------------------------------------------------------------------
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"


def deck_lines(name):
    """The lines of a bench deck with its continuation lines joined."""
    lines = []
    for line in (BENCH / name).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines
