#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_blocks.py  Transistor block runs behind the model's parameters
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import block_runs  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402


def main():
    env = benchdeck.environment()
    blocks = block_runs.run_blocks(env)
    for name, value in block_runs.figures(blocks).items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (block_runs.BlockError, benchdeck.BenchError, measure.MeasureError,
            kitcells.KitCellError, OSError, ValueError) as error:
        print(f"model_blocks.py: {error}", file=sys.stderr)
        sys.exit(1)
