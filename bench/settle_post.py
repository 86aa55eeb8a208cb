#!/usr/bin/env python3
"""Settling figures from the settle bench's waveforms"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from bench.measure import MeasureError, period_average, read_wrdata, settle_time  # noqa: E402
from bench.run_stats import stats  # noqa: E402

TONE_START = 2e-9
PERIOD = 1 / 24.125e9

SELECT = 100e-9
STEP = 600e-9
STOP = 1100e-9
FINAL_WINDOW = 20e-9
PIN_TOLERANCE = 20e-6
RESIDUE = 60e-3


def final_value(time, value, end):
    """Mean over the last FINAL_WINDOW before `end`."""
    window = (time >= end - FINAL_WINDOW) & (time <= end)
    if not np.any(window):
        raise MeasureError("no samples in the final window")
    return float(np.mean(value[window]))


def settle_within(time, value, start, end, tolerance, residue=None):
    """Time after `start` (or after the value last lay `residue` from its final value)
    from which it stays within `tolerance` of its final value before `end`."""
    final = final_value(time, value, end)
    span = (time >= start) & (time <= end)
    error = np.abs(value - final)
    if residue is not None:
        above = np.nonzero(span & (error > residue))[0]
        if len(above) == 0:
            raise MeasureError("the waveform never lies that far from its final value")
        start = float(time[above[-1] + 1])
    outside = np.nonzero(span & (time >= start) & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last + 1] >= end - FINAL_WINDOW:
        raise MeasureError("a pin has not settled before its final window")
    return float(time[last + 1] - start)


def edge_delay(time, value, start, level, falling):
    """Time after `start` at which `value` first crosses `level`."""
    after = time >= start
    crossed = np.nonzero(after & ((value < level) if falling else (value > level)))[0]
    if len(crossed) == 0:
        raise MeasureError("a select inverter output never switched")
    return float(time[crossed[0]] - start)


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

        print("settle: pin run", file=sys.stderr, flush=True)
        time, (pin_p, pin_n, sel3b, sel4b) = read_wrdata(os.path.join(work, "pins.dat"), 4)
        vdd = float(os.environ.get("SIGNOFF_VDD", max(sel3b)))
        pins = (pin_p, pin_n, pin_p - pin_n)

        # Settle the first selection from 0 V
        first = max(settle_within(time, v, SELECT, STEP, PIN_TOLERANCE) for v in pins[:2])
        print(f"pin_level_v = {final_value(time, pin_p, STEP):.4f}")
        print(f"pin_settle_ns = {first * 1e9:.1f}")

        # Settle the step from pair 3 to pair 4
        swap = max(settle_within(time, v, STEP, STOP, PIN_TOLERANCE) for v in pins)
        jump = max(float(np.max(np.abs(v[(time >= STEP) & (time <= STOP)] - final_value(time, v, STEP))))
                   for v in pins[:2])
        print(f"pin_step_peak_mv = {jump * 1e3:.3f}")
        print(f"pin_step_settle_ns = {swap * 1e9:.1f}")

        # Time a 60 mV residue to 20 uV on the first selection's tail
        tail = max(settle_within(time, v, SELECT, STEP, PIN_TOLERANCE, residue=RESIDUE) for v in pins[:2])
        print(f"pin_step60_ns = {tail * 1e9:.1f}")

        # Time the select inverters
        on = max(edge_delay(time, sel3b, SELECT, 0.1 * vdd, falling=True),
                 edge_delay(time, sel4b, STEP, 0.1 * vdd, falling=True))
        off = edge_delay(time, sel3b, STEP, 0.9 * vdd, falling=False)
        print(f"select_on_ns = {on * 1e9:.2f}")
        print(f"select_off_ns = {off * 1e9:.2f}")

        with open(os.path.join(work, "run.log"), errors="replace") as handle:
            points, seconds = stats(handle.read())
        print(f"timepoints = {points}")
        print(f"analysis_s = {seconds:.1f}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
