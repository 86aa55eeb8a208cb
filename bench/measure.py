"""Waveform measurements for the settle bench"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot be measured."""


def read_wrdata(path, signals):
    """Read an ngspice wrdata file of `signals` columns (each written as time, value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform: {error}") from None
    if data.shape[1] != 2 * signals or data.shape[0] < 10:
        raise MeasureError(f"{path}: expected {2 * signals} columns and some rows, found {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def period_average(time, value, period):
    """Mean over the preceding period at every point, which removes the tone's ripple."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    earlier = np.interp(time - period, time, area)
    span = np.minimum(time - time[0], period)
    out = value.copy()
    ok = span > 0
    out[ok] = (area[ok] - earlier[ok]) / span[ok]
    return out


def settle_time(time, value, start, fraction=0.01, final_window=5e-9):
    """Time after `start` from which the value stays within `fraction` of its step from its final mean."""
    if start <= time[0] or start >= time[-1] - final_window:
        raise MeasureError("the step does not lie inside the waveform")
    initial = np.interp(start, time, value)
    tail = time >= time[-1] - final_window
    final = float(np.mean(value[tail]))
    step = final - initial
    if step == 0:
        raise MeasureError("the waveform has no step")
    outside = np.nonzero((np.abs(value - final) > fraction * abs(step)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - final_window:
        raise MeasureError("the waveform has not settled before its final window")
    return float(time[last + 1] - start), step
