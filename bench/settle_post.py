#!/usr/bin/env python3
"""Settling figures from the settle bench's waveforms"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bench.measure import MeasureError, period_average, read_wrdata, settle_time  # noqa: E402
from bench.run_stats import stats  # noqa: E402

TONE_START = 2e-9
SELECT = 100e-9
PERIOD = 1 / 24.125e9


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, pairs = read_wrdata(os.path.join(work, "settle.dat"), 4)
        worst = 0.0
        for pair, value in zip((3, 4, 5, 6), pairs):
            settle, step = settle_time(time, period_average(time, value, PERIOD), TONE_START)
            print(f"settle{pair}_ns = {settle * 1e9:.3f}")
            print(f"step{pair}_mv = {step * 1e3:.4f}")
            worst = max(worst, settle)
        print(f"settle_ns = {worst * 1e9:.3f}")

        time, pins = read_wrdata(os.path.join(work, "pins.dat"), 2)
        pin_worst = max(settle_time(time, v, SELECT, final_window=50e-9)[0] for v in pins)
        print(f"pin_settle_ns = {pin_worst * 1e9:.1f}")

        with open(os.path.join(work, "run.log"), errors="replace") as handle:
            points, seconds = stats(handle.read())
        print(f"timepoints = {points}")
        print(f"analysis_s = {seconds:.1f}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
