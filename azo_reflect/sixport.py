"""Six-port model |G - q_i|^2 = k_i (P_i / P_3) |1 - w G|^2, with w = 1/q_3"""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .readings import ReadingError

MEASURING = (4, 5, 6)

# Loads whose geometry matrix is worse than this leave q and its inverse point equally good
GEOMETRY_COND_LIMIT = 300.0
FIT_COND_LIMIT = 1.0e5

# Largest rms circle mismatch, in units of gamma, of a reading that is believed
RESIDUAL_LIMIT = 0.03

# Largest rms mismatch of the known standards in a calibration that is believed. Right
# fits of the gamma bench's readings leave 0.0003 at tt; exchanging two standards' names
# leaves 0.052, so a fit above this limit holds a wrong standard or a wrong reading.
FIT_RMS_LIMIT = 0.01

# A passive load reads |Γ| <= 1; a reading beyond 1 by more than the error that the
# specification allows (0.05) is wrong by more than that error
UNIT_CIRCLE_MARGIN = 0.05

# Another detector order must fit this much worse than the given one
ORDER_RATIO = 3.0
ORDER_FLOOR = 0.005
ORDER_MIN_LOADS = 3


@dataclass
class SixPort:
    q: dict[int, complex]
    k: dict[int, float]
    w: complex

    def radii(self, gamma, ratios):
        scale = abs(1 - self.w * gamma)
        return {i: math.sqrt(self.k[i] * ratios[i]) * scale for i in MEASURING}

    def residuals(self, gamma, ratios):
        radii = self.radii(gamma, ratios)
        return np.array([abs(gamma - self.q[i]) - radii[i] for i in MEASURING])

    def ratios(self, gamma):
        """Power ratios P_i/P_3 that a load gamma gives (the forward model)."""
        scale = abs(1 - self.w * gamma) ** 2
        return {i: abs(gamma - self.q[i]) ** 2 / (self.k[i] * scale) for i in MEASURING}

    def solve(self, ratios):
        """Least-squares intersection of the three circles; returns gamma and the rms mismatch."""
        gamma = self._linear_start(ratios)
        for _ in range(60):
            e = self.residuals(gamma, ratios)
            jac = np.empty((3, 2))
            for col, step in enumerate((1e-7, 1e-7j)):
                jac[:, col] = (self.residuals(gamma + step, ratios) - e) / 1e-7
            delta, *_ = np.linalg.lstsq(jac, -e, rcond=None)
            gamma += complex(delta[0], delta[1])
            if abs(complex(*delta)) < 1e-12:
                break
        e = self.residuals(gamma, ratios)
        return gamma, float(math.sqrt(np.mean(e ** 2)))

    def _linear_start(self, ratios):
        gamma = 0j
        for _ in range(3):
            radii = self.radii(gamma, ratios)
            rows, rhs = [], []
            for a, b in ((4, 5), (4, 6), (5, 6)):
                qa, qb = self.q[a], self.q[b]
                rows.append([-2 * (qb.real - qa.real), -2 * (qb.imag - qa.imag)])
                rhs.append(radii[b] ** 2 - radii[a] ** 2 - abs(qb) ** 2 + abs(qa) ** 2)
            solution, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
            gamma = complex(solution[0], solution[1])
        return gamma

    def to_json(self):
        return {"q": {str(i): [self.q[i].real, self.q[i].imag] for i in MEASURING},
                "k": {str(i): self.k[i] for i in MEASURING},
                "w": [self.w.real, self.w.imag]}

    @classmethod
    def from_json(cls, data):
        q = {i: complex(*data["q"][str(i)]) for i in MEASURING}
        k = {i: float(data["k"][str(i)]) for i in MEASURING}
        return cls(q, k, complex(*data["w"]))


def geometry_condition(gammas):
    """Condition of [|G|^2, Re G, Im G, 1]; loads on one circle or line make it singular."""
    g = np.asarray(gammas, complex)
    matrix = np.column_stack([abs(g) ** 2, g.real, g.imag, np.ones(len(g))])
    matrix = matrix / np.linalg.norm(matrix, axis=0)
    singular = np.linalg.svd(matrix, compute_uv=False)
    return float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf


def _unpack(theta):
    q = {i: complex(theta[3 * n], theta[3 * n + 1]) for n, i in enumerate(MEASURING)}
    k = {i: math.exp(theta[3 * n + 2]) for n, i in enumerate(MEASURING)}
    return SixPort(q, k, complex(theta[9], theta[10]))


def _fit_residuals(theta, gammas, ratios):
    model = _unpack(theta)
    return np.concatenate([model.residuals(g, r) for g, r in zip(gammas, ratios)])


def fit(gammas, ratios):
    """Fit q_4..q_6, k_4..k_6 and w from known loads and their measured power ratios."""
    if len(gammas) < 5:
        raise ReadingError(f"{len(gammas)} calibration readings; at least five distinct loads are needed")
    cond = geometry_condition(gammas)
    if cond > GEOMETRY_COND_LIMIT:
        raise ReadingError(
            f"calibration loads are ill-conditioned (condition {cond:.3g}); "
            "they lie on or near one circle or line, so q is not determined"
        )

    # start from the linear solution with w = 0
    theta = np.zeros(11)
    g = np.asarray(gammas, complex)
    for n, i in enumerate(MEASURING):
        r = np.array([ratio[i] for ratio in ratios])
        matrix = np.column_stack([g.real, g.imag, np.ones(len(g)), r])
        x, *_ = np.linalg.lstsq(matrix, abs(g) ** 2, rcond=None)
        if x[3] <= 0:
            raise ReadingError(f"detector {i}: calibration gives a non-positive k, so its readings are not usable")
        theta[3 * n: 3 * n + 3] = [x[0] / 2, x[1] / 2, math.log(x[3])]

    # Levenberg-Marquardt
    damping = 1e-3
    cost = np.sum(_fit_residuals(theta, gammas, ratios) ** 2)
    for _ in range(300):
        e = _fit_residuals(theta, gammas, ratios)
        jac = np.empty((len(e), 11))
        for col in range(11):
            shifted = theta.copy()
            shifted[col] += 1e-7
            jac[:, col] = (_fit_residuals(shifted, gammas, ratios) - e) / 1e-7
        normal = jac.T @ jac
        gradient = jac.T @ e
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = theta + step
        trial_cost = np.sum(_fit_residuals(trial, gammas, ratios) ** 2)
        if trial_cost < cost:
            theta, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-11:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break

    e = _fit_residuals(theta, gammas, ratios)
    jac = np.empty((len(e), 11))
    for col in range(11):
        shifted = theta.copy()
        shifted[col] += 1e-7
        jac[:, col] = (_fit_residuals(shifted, gammas, ratios) - e) / 1e-7
    singular = np.linalg.svd(jac / np.maximum(np.linalg.norm(jac, axis=0), 1e-30), compute_uv=False)
    fit_cond = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf
    if fit_cond > FIT_COND_LIMIT:
        raise ReadingError(f"calibration fit is ill-conditioned (condition {fit_cond:.3g})")

    return _unpack(theta), float(math.sqrt(np.mean(e ** 2))), cond, fit_cond


def order_check(model, readings):
    """Pooled rms mismatch of each order of v4..v6 over several loads; raises when the order is not clear.

    readings is a list of dicts {3: p3, 4: p4, 5: p5, 6: p6} of equivalent powers.
    """
    pooled = {}
    for order in itertools.permutations(MEASURING):
        errors = []
        for powers in readings:
            ratios = {i: powers[j] / powers[3] for i, j in zip(MEASURING, order)}
            _, rms = model.solve(ratios)
            errors.append(rms)
        pooled[order] = float(math.sqrt(np.mean(np.square(errors))))

    given = pooled[MEASURING]
    others = {o: r for o, r in pooled.items() if o != MEASURING}
    best_order, best = min(others.items(), key=lambda item: item[1])
    if best < ORDER_RATIO * given + ORDER_FLOOR:
        names = ",".join(f"v{j}" for j in best_order)
        raise ReadingError(
            f"detector order is not clear: reading the columns as {names} fits with rms {best:.4f} "
            f"against {given:.4f} for v4,v5,v6; check the wiring of v4 to v6"
        )
    return pooled
