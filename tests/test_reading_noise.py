"""Noise of the pair readings: spectra with known answers, and inputs that must fail"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402
import reading_noise as rn  # noqa: E402

FREQ = np.geomspace(1e-2, 1e7, 91)
FLICKER = 1e-12


def spectrum_file(path, rows):
    path.write_text("".join(f" {f:.10e}  {v:.10e} \n" for f, v in rows))
    return str(path)


def test_white_noise_difference():
    print("white noise: two 1 ms means differ by sqrt(S0 / T) rms, back to back or 16 ms apart")
    density = np.full_like(FREQ, 20e-9)
    expected = 20e-9 / math.sqrt(rn.APERTURE)
    assert rn.difference_rms(FREQ, density, rn.APERTURE) == pytest.approx(expected, rel=0.01)
    assert rn.difference_rms(FREQ, density, 16e-3) == pytest.approx(expected, rel=0.01)
    print("and a 2 ms aperture halves the variance")
    assert rn.difference_rms(FREQ, density, 2e-3, 2e-3) == pytest.approx(expected / math.sqrt(2), rel=0.01)


def test_flicker_noise_difference():
    print("1/f noise: back-to-back means differ by 4 ln2 A in variance, whatever the aperture")
    density = np.sqrt(FLICKER / FREQ)
    expected = math.sqrt(4 * math.log(2) * FLICKER)
    assert rn.difference_rms(FREQ, density, rn.APERTURE) == pytest.approx(expected, rel=0.01)
    assert rn.difference_rms(FREQ, density, 20e-3, 20e-3) == pytest.approx(expected, rel=0.01)
    print("and readings farther apart differ by more")
    assert rn.difference_rms(FREQ, density, 16e-3) > 1.5 * expected


def test_density_below_the_sweep_follows_its_slope():
    print("below its first point a 1/f spectrum keeps falling as 1/sqrt(f)")
    density = np.sqrt(FLICKER / FREQ)
    assert rn.density_at(FREQ, density, [1e-4])[0] == pytest.approx(math.sqrt(FLICKER / 1e-4), rel=1e-6)
    assert rn.density_at(FREQ, density, [1e8])[0] == 0.0


def test_sort_flow_starts():
    print("pair 3 is read at 0 and 1 ms of each 8 ms pass, pair 6 at 6 and 7 ms")
    assert rn.sort_starts(3) == pytest.approx([0, 1e-3, 8e-3, 9e-3, 16e-3, 17e-3, 24e-3, 25e-3])
    assert rn.sort_starts(6) == pytest.approx([6e-3, 7e-3, 14e-3, 15e-3, 22e-3, 23e-3, 30e-3, 31e-3])


def test_covariance_agrees_with_differences():
    print("the covariance's diagonal is each reading's rms difference from the first, squared")
    density = np.sqrt(FLICKER / FREQ) + 10e-9
    starts = rn.sort_starts(4)
    matrix = rn.covariance(FREQ, density, starts)
    assert matrix[0, 0] == 0
    for k in (1, 4, 7):
        spacing = starts[k] - starts[0]
        assert math.sqrt(matrix[k, k]) == pytest.approx(rn.difference_rms(FREQ, density, spacing), rel=1e-3)


def test_draws_follow_the_covariance():
    print("20000 seeded draws reproduce the covariance within 5 %")
    matrix = rn.covariance(FREQ, np.sqrt(FLICKER / FREQ), rn.sort_starts(3))
    values = rn.draws(matrix, 20000, np.random.default_rng(1))
    sample = values.T @ values / len(values)
    assert np.allclose(sample[1:, 1:], matrix[1:, 1:], rtol=0.05, atol=0.05 * matrix[1, 1])


def test_conditional_draws_keep_the_given_readings():
    print("readings drawn beside fixed ones lean toward them as the covariance says")
    matrix = np.array([[1.0, 0.9], [0.9, 1.0]])
    values = rn.conditional_draws(matrix, [0], [1], [2.0], 20000, np.random.default_rng(2))
    assert values.mean() == pytest.approx(1.8, abs=0.02)
    assert values.var() == pytest.approx(0.19, rel=0.05)


def test_ngspice_spectrum_read(tmp_path):
    print("a spectrum as ngspice's wrdata writes it is read back")
    path = spectrum_file(tmp_path / "spectrum.dat", zip(FREQ, np.sqrt(FLICKER / FREQ)))
    freq, density = rn.read_spectrum(path)
    assert len(freq) == len(FREQ) and density[0] == pytest.approx(1e-5, rel=1e-9)


@pytest.mark.parametrize("case, rows, message", [
    ("few points", [(1.0, 1e-7), (10.0, 1e-8)], "2 points"),
    ("falling", [(f, 1e-8) for f in FREQ[::-1]], "do not rise"),
    ("not a number", [(f, 1e-8) for f in FREQ[:30]] + [("x", "y")], "not a number"),
    ("negative", [(f, -1e-8) for f in FREQ], "out of range"),
    ("nan", [(f, float("nan")) for f in FREQ], "out of range"),
])
def test_bad_spectrum_refused(tmp_path, case, rows, message):
    print(f"a spectrum with {case} fails")
    path = tmp_path / "spectrum.dat"
    path.write_text("".join(f"{f} {v}\n" for f, v in rows))
    with pytest.raises(rn.SpectrumError, match=message):
        rn.read_spectrum(str(path))


def test_missing_or_short_lines_refused(tmp_path):
    print("a missing spectrum and a line of three fields fail")
    with pytest.raises(rn.SpectrumError, match="no spectrum"):
        rn.read_spectrum(str(tmp_path / "none.dat"))
    path = tmp_path / "three.dat"
    path.write_text("".join(f"{f} 1e-8 0\n" for f in FREQ))
    with pytest.raises(rn.SpectrumError, match="3 fields"):
        rn.read_spectrum(str(path))


def test_levels_need_every_pair():
    print("the bench stops when an operating point is missing")
    text = "noise_op pair3 0.85 0.85\nnoise_op pair4 0.85 0.85\nnoise_op pair5 0.85 0.85\n"
    with pytest.raises(SystemExit, match="pairs"):
        noise.levels(text)
    assert noise.levels(text + "noise_op pair6 0.851 0.85\n")[6] == pytest.approx(0.001)


@pytest.mark.parametrize("rms_uv, low, high", [(0.0, 0, 0), (1.0, 0, 2), (4.0, 40, 90), (10.0, 95, 100)])
def test_die_files_refused(tmp_path, rms_uv, low, high):
    print(f"die files whose repeats differ by {rms_uv} uV rms of white noise, read by azo-reflect's reader")
    density = np.full_like(FREQ, rms_uv * 1e-6 * math.sqrt(rn.APERTURE))
    matrix = rn.covariance(FREQ, density, rn.sort_starts(3))
    matrices = {pair: matrix for pair in rn.PAIRS}
    base = {pair: 0.001 * pair for pair in rn.PAIRS}
    share, reason = noise.refused_share(str(tmp_path / "die.csv"), base, matrices, np.random.default_rng(3), 2e-6)
    print(f"{share} % refused")
    assert low <= share <= high
    assert (reason is None) == (share == 0)
