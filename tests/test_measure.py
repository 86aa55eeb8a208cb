"""Settling measurement on waveforms with known answers"""

import math

import numpy as np
import pytest

from bench.measure import MeasureError, period_average, read_wrdata, settle_time


def exponential(step, tau, start=2e-9, stop=60e-9, points=20000, ripple=0.0):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    value = value + ripple * np.sin(2 * math.pi * 24.125e9 * time)
    return time, value


@pytest.mark.parametrize("step", [0.05, -0.002])
def test_exponential_settles_at_4_6_tau(step):
    print(f"exponential step of {step} V with tau 3 ns")
    time, value = exponential(step, 3e-9)
    settle, measured = settle_time(time, value, 2e-9)
    assert settle == pytest.approx(3e-9 * math.log(100), rel=0.01)
    assert measured == pytest.approx(step, rel=1e-3)


def test_ripple_removed_by_period_average():
    print("tone ripple larger than the 1% band")
    time, value = exponential(0.002, 3e-9, points=200000, ripple=1e-4)
    with pytest.raises(MeasureError):
        settle_time(time, value, 2e-9)
    smooth = period_average(time, value, 1 / 24.125e9)
    settle, _ = settle_time(time, smooth, 2e-9)
    assert settle == pytest.approx(3e-9 * math.log(100), rel=0.03)


def test_slower_of_two_found_in_both_orders():
    print("worst settling of two pairs, given in both orders")
    fast = exponential(0.01, 2e-9)
    slow = exponential(0.01, 4e-9)
    for pair in ((fast, slow), (slow, fast)):
        worst = max(settle_time(t, v, 2e-9)[0] for t, v in pair)
        assert worst == pytest.approx(4e-9 * math.log(100), rel=0.01)


def test_unsettled_waveform_refused():
    print("a waveform still moving at its end")
    time, value = exponential(0.01, 30e-9)
    with pytest.raises(MeasureError):
        settle_time(time, value, 2e-9)


def test_garbled_wrdata_refused(tmp_path):
    print("garbled and truncated waveform files")
    path = tmp_path / "w.dat"
    path.write_text("0 0.1 0\n1e-9 x 1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path), 1)
    path.write_text("".join(f"{k}e-9 {k} {k}e-9 {k}\n" for k in range(20)))
    with pytest.raises(MeasureError):
        read_wrdata(str(path), 3)
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "missing.dat"), 1)


def test_run_stats_takes_last_totals():
    print("cumulative ngspice totals, printed after two analyses")
    from bench.run_stats import stats
    log = ("Total analysis time (seconds) = 0.1\nTransient timepoints = 5008\n"
           "Total analysis time (seconds) = 0.35\nTransient timepoints = 15016\n")
    assert stats(log) == (15016, 0.35)
    with pytest.raises(ValueError):
        stats("Transient timepoints = 12\n")
