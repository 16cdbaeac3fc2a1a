#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dcc_code.py  Corrector code for 50 % duty at one corner
# ----------------------------------------------------------------------------
"""Find the dcc_buf code that gives 50 % duty at clk_buf's output.

One ngspice run holds one phase path per measured code side by side. The
duty of each is read from the waveform and the code is interpolated between
the measured points.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import dcc_sweep  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header")
    parser.add_argument("cells")
    parser.add_argument("workdir")
    parser.add_argument("--duty", type=float, default=0.45)
    parser.add_argument("--load", type=float, default=60e-15)
    args = parser.parse_args(argv)
    try:
        code, table = dcc_sweep.find_code(args.header, args.cells, args.workdir, duty=args.duty,
                                          load_farad=args.load)
    except (dcc_sweep.DccCodeError, measure.MeasureError, kitcells.KitCellError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"dcc_code.py: {error}", file=sys.stderr)
        return 1
    for measured, value in table:
        print(f"code {measured:3d}  duty {100 * value:6.2f} %")
    print(f"code_for_50pct {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
