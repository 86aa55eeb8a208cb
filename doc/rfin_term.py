#!/usr/bin/env python3
"""Move of the read reflection with RFIN's termination at sort"""

import argparse
import cmath
import math
import os
import sys

import numpy as np

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
PHASES = 720


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            try:
                values[parts[0]] = float(parts[1])
            except (IndexError, ValueError):
                raise SystemExit(f"{path}:{number}: unparsed line: {line.strip()}") from None
    return values


def switch_matrix(values, state="test"):
    """The switch's S-matrix in one state, ports ant, test, com."""
    try:
        return np.array([[complex(values[f"switch_{state}_s{i}{j}_re"], values[f"switch_{state}_s{i}{j}_im"])
                          for j in (1, 2, 3)] for i in (1, 2, 3)])
    except KeyError as missing:
        raise SystemExit(f"no switch parameter {missing}") from None


def through(matrix, gamma_ant):
    """Two-port from test to com with ant terminated in gamma_ant."""
    inner = [1, 2]
    return (matrix[np.ix_(inner, inner)]
            + np.outer(matrix[inner, 0], matrix[0, inner]) * gamma_ant / (1 - matrix[0, 0] * gamma_ant))


def seen_at_test(two_port, gamma_com):
    return two_port[0, 0] + two_port[0, 1] * two_port[1, 0] * gamma_com / (1 - two_port[1, 1] * gamma_com)


def back_to_com(two_port, gamma_test):
    difference = gamma_test - two_port[0, 0]
    return difference / (two_port[0, 1] * two_port[1, 0] + two_port[1, 1] * difference)


def worst_move(matrix, gamma_dut, magnitude, phases=PHASES):
    """Largest error of the read gamma at com when ant is terminated in magnitude at any phase.

    The calibration sees the switch with ant in 50 ohm, so a reading through the switch with
    another termination is taken back to com through the 50 ohm two-port.
    """
    calibrated = through(matrix, 0)
    worst = 0.0
    for step in range(phases):
        gamma_ant = magnitude * cmath.exp(2j * math.pi * step / phases)
        read = back_to_com(calibrated, seen_at_test(through(matrix, gamma_ant), gamma_dut))
        worst = max(worst, abs(read - gamma_dut))
    return worst


def table(runs, corners=CORNERS):
    rows = []
    for corner in corners:
        path = os.path.join(runs, "spec", "model", corner, f"params_{corner}.txt")
        if not os.path.exists(path):
            raise SystemExit(f"no model parameters at {corner}: {path}")
        values = read_parameters(path)
        matrix = switch_matrix(values)
        lna = complex(values["lna_s11_re"], values["lna_s11_im"])
        rows.append((corner, abs(matrix[0, 2]), worst_move(matrix, lna, 1.0),
                     worst_move(matrix, lna, 10 ** (-10 / 20))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a signoff run folder with the model bench's runs, such as build/signoff/azo")
    args = parser.parse_args()
    print("corner,ant_to_com,move_open_or_short,move_10db")
    for corner, coupling, full, ten in table(args.runs):
        print(f"{corner},{coupling:.4f},{full:.5f},{ten:.5f}")


if __name__ == "__main__":
    sys.exit(main())
