"""Detector linearisation from a tone sweep into a matched load"""

from dataclasses import dataclass

import numpy as np

from .readings import ReadingError

# Readings may lie this far (in dB of tone) outside the characterised sweep
MARGIN_DB = 3.0


@dataclass
class DetectorCurve:
    """Offset-free reading d = sign * sum(c_k (P/P_top)^k), k = 1..n, with P the tone in mW."""

    port: int
    sign: float
    coeffs: list[float]
    p_min: float
    p_top: float

    def _d(self, power_mw):
        x = power_mw / self.p_top
        return sum(c * x ** (k + 1) for k, c in enumerate(self.coeffs))

    def reading(self, power_mw):
        """Offset-free reading (in volts, with its sign) for a tone of power_mw."""
        return self.sign * self._d(power_mw)

    def power(self, volts):
        """Equivalent matched-load tone power, in mW, of an offset-free reading."""
        d = self.sign * volts
        if d <= 0:
            raise ReadingError(f"detector {self.port}: reading {volts * 1e3:.4f} mV is not above its tone-off offset")
        margin = 10 ** (MARGIN_DB / 10)
        low, high = self.p_min / margin, self.p_top * margin
        if not self._d(low) <= d <= self._d(high):
            raise ReadingError(
                f"detector {self.port}: reading {volts * 1e3:.4f} mV lies outside the characterised range"
            )

        # bisect, since the curve was checked to be monotonic on this range
        for _ in range(100):
            middle = 0.5 * (low + high)
            if self._d(middle) < d:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def to_json(self):
        return {"sign": self.sign, "coeffs": list(self.coeffs), "p_min": self.p_min, "p_top": self.p_top}

    @classmethod
    def from_json(cls, port, data):
        return cls(port, float(data["sign"]), [float(c) for c in data["coeffs"]],
                   float(data["p_min"]), float(data["p_top"]))


def fit_curve(port, tone_dbm, volts):
    """Fit one detector from its offset-free readings at the sweep's tone levels."""
    tone_dbm = np.asarray(tone_dbm, float)
    volts = np.asarray(volts, float)
    if len(np.unique(tone_dbm)) < 4:
        raise ReadingError(f"detector {port}: the sweep needs at least four tone levels")

    sign = 1.0 if volts.sum() > 0 else -1.0
    d = sign * volts
    if np.any(d <= 0):
        raise ReadingError(f"detector {port}: sweep readings change sign, so the detector is not characterised")

    order = np.argsort(tone_dbm)
    power = 10 ** (tone_dbm[order] / 10)
    d = d[order]
    if np.any(np.diff(d) <= 0):
        raise ReadingError(f"detector {port}: sweep readings do not rise with tone power")

    # power series through the origin, weighted for relative error
    p_top = float(power[-1])
    x = power / p_top
    degree = min(3, len(x) - 2)
    basis = np.column_stack([x ** (k + 1) for k in range(degree)]) / d[:, None]
    coeffs, *_ = np.linalg.lstsq(basis, np.ones(len(x)), rcond=None)
    curve = DetectorCurve(port, sign, [float(c) for c in coeffs], float(power[0]), p_top)

    # check monotonic over the usable range
    margin = 10 ** (MARGIN_DB / 10)
    grid = np.geomspace(power[0] / margin, p_top * margin, 400)
    values = np.array([curve._d(p) for p in grid])
    if np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise ReadingError(f"detector {port}: fitted curve is not monotonic over the sweep")
    return curve
