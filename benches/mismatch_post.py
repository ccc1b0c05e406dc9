"""Least step of the stage tail current between neighbouring codes, from mismatch.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402
from averingtune.ngspice import SimulationError, read_printed  # noqa: E402

CODES = range(32)


def main():
    printed = read_printed(Path(os.environ["SIGNOFF_DIR"]) / "mismatch_tails.txt")
    missing = [code for code in CODES if f"code{code}" not in printed]
    if missing:
        raise SimulationError(f"no tail current at codes {missing}")
    tails = np.array([printed[f"code{code}"] for code in CODES])
    least = measure.least_step(tails)
    print(f"tail_step_ua = {least:.4f}")
    print(f"note: least step from code {int(np.argmin(np.diff(tails)))} to the next")
    print(f"tail_ua = {tails[0]:.3f}")
    print(f"tail_ua = {tails[-1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
