"""Low-frequency noise of the pair readings at the test pins"""

import math
import os

import numpy as np

# Sort flow of the datasheet: four passes, each pair read READS times back to back over a
# meter aperture, the pairs 3 to 6 in turn
APERTURE = 1e-3
READS = 2
PAIRS = (3, 4, 5, 6)
PASSES = (("off", "test"), ("off", "ref"), ("on", "test"), ("on", "ref"))
PASS_TIME = len(PAIRS) * READS * APERTURE

# Above this many apertures' worth of frequency the weights are averaged over their ripple
RIPPLE_LIMIT = 100


class SpectrumError(ValueError):
    """A noise spectrum that cannot be used."""


def noise_commands(pair, path, plus="tp_p", minus="tp_n", start=0.01, stop=10e6):
    """ngspice commands for the noise density of plus minus minus with `pair` selected."""
    return [
        "op",
        f"echo \"noise_op pair{pair} $&v({plus}) $&v({minus})\"",
        f"noise v({plus},{minus}) vtone dec 10 {start:g} {stop:g}",
        "setplot noise1",
        f"wrdata {path} onoise_spectrum",
        "destroy all",
    ]


def read_spectrum(path, minimum_points=20):
    """Frequency (Hz) and noise density (V/rtHz) from ngspice's wrdata of onoise_spectrum."""
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no spectrum was written")
    freq, density = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            cells = line.split()
            if not cells:
                continue
            if len(cells) != 2:
                raise SpectrumError(f"{path}:{number}: expected frequency and density, found {len(cells)} fields")
            try:
                f, v = float(cells[0]), float(cells[1])
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not (math.isfinite(f) and math.isfinite(v)) or f <= 0 or v < 0:
                raise SpectrumError(f"{path}:{number}: frequency {f} or density {v} out of range")
            freq.append(f)
            density.append(v)
    if len(freq) < minimum_points:
        raise SpectrumError(f"{path}: {len(freq)} points, expected at least {minimum_points}")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise SpectrumError(f"{path}: frequencies do not rise")
    return np.array(freq), np.array(density)


def density_at(freq, density, f):
    """Density interpolated on log scales, extended below the sweep along its first decade's slope."""
    logs = np.log(freq)
    values = np.log(np.maximum(density, 1e-30))
    f = np.asarray(f, dtype=float)
    inside = np.interp(np.log(np.clip(f, freq[0], freq[-1])), logs, values)
    first = np.searchsorted(freq, freq[0] * 10)
    first = min(max(first, 1), len(freq) - 1)
    slope = (values[first] - values[0]) / (logs[first] - logs[0])
    below = values[0] + slope * (np.log(np.maximum(f, 1e-300)) - logs[0])
    result = np.where(f < freq[0], below, inside)
    return np.where(f > freq[-1], 0.0, np.exp(result))


def _grid(freq, longest):
    """A fine linear grid up to RIPPLE_LIMIT / APERTURE-like frequencies, then the sweep's own log grid."""
    split = min(RIPPLE_LIMIT / longest[0], freq[-1])
    step = 1 / (40 * longest[1])
    low = np.arange(step / 2, split, step)
    high = np.geomspace(split, freq[-1], max(2, int(200 * math.log10(freq[-1] / split)) + 1))
    return low, high


def _sinc2(x):
    return np.sinc(x / math.pi) ** 2


def covariance(freq, density, starts, aperture=APERTURE):
    """Covariance of the readings' departures from the first reading, over a set of start times.

    Each reading is the mean over `aperture` from its start. The departure x_i - x_0 of a
    reading from the first one is finite for 1/f noise, where each reading's own variance is not.
    """
    starts = np.asarray(starts, dtype=float)
    lags = np.abs(starts[:, None] - starts[None, :])
    low, high = _grid(freq, (aperture, max(lags.max(), aperture)))
    matrix = np.zeros((len(starts), len(starts)))

    # Exact weights on the linear grid
    power = density_at(freq, density, low) ** 2 * _sinc2(math.pi * low * aperture) * (low[1] - low[0])
    phase = 2 * math.pi * low
    for i in range(len(starts)):
        for j in range(i, len(starts)):
            kernel = (np.cos(phase * (starts[i] - starts[j])) - np.cos(phase * (starts[i] - starts[0]))
                      - np.cos(phase * (starts[j] - starts[0])) + 1)
            matrix[i, j] = matrix[j, i] = float(np.sum(power * kernel))

    # Ripple averaged out on the log grid: sinc^2 tends to 1/(2 (pi f T)^2) and the kernel to
    # 1 + its constant terms, 2 on the diagonal and 1 off it for readings apart from the first
    middle = np.sqrt(high[1:] * high[:-1])
    tail = float(np.sum(density_at(freq, density, middle) ** 2 / (2 * (math.pi * middle * aperture) ** 2)
                        * np.diff(high)))
    for i in range(1, len(starts)):
        for j in range(1, len(starts)):
            matrix[i, j] += tail * (2 if i == j or starts[i] == starts[j] else 1)
    return matrix


def difference_rms(freq, density, spacing, aperture=APERTURE):
    """rms difference of two readings, each the mean over `aperture`, started `spacing` apart."""
    matrix = covariance(freq, density, [0.0, spacing], aperture)
    return math.sqrt(matrix[1, 1])


def sort_starts(pair, reads=READS):
    """Start times of a pair's readings in the sort flow, in the order of PASSES, `reads` each."""
    position = PAIRS.index(pair)
    length = len(PAIRS) * reads * APERTURE
    return [index * length + (position * reads + read) * APERTURE
            for index in range(len(PASSES)) for read in range(reads)]


def pass_reads(state, reads=READS):
    """Indices in sort_starts of the readings of one pass, such as ("on", "test")."""
    first = PASSES.index(state) * reads
    return list(range(first, first + reads))


def draws(matrix, count, rng):
    """`count` Gaussian draws with this covariance, one row each."""
    values, vectors = np.linalg.eigh(matrix)
    scale = vectors * np.sqrt(np.clip(values, 0, None))
    return rng.standard_normal((count, len(matrix))) @ scale.T


def conditional_draws(matrix, given, wanted, given_values, count, rng):
    """Draws of the readings `wanted`, given the values of the readings `given`."""
    shared = matrix[np.ix_(given, given)]
    cross = matrix[np.ix_(wanted, given)]
    gain = np.linalg.solve(shared, cross.T).T if given else np.zeros((len(wanted), 0))
    mean = gain @ np.asarray(given_values, dtype=float) if given else np.zeros(len(wanted))
    spread = matrix[np.ix_(wanted, wanted)] - gain @ cross.T
    return mean + draws((spread + spread.T) / 2, count, rng)
