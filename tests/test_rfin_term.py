"""RFIN's termination at sort, on switch matrices with known answers"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import rfin_term  # noqa: E402


def coupled_through(coupling):
    """test to com a perfect through, ant coupled to com alone."""
    matrix = np.zeros((3, 3), complex)
    matrix[1, 2] = matrix[2, 1] = 1
    matrix[0, 2] = matrix[2, 0] = coupling
    return matrix


def test_isolated_antenna_moves_nothing():
    print("ant with no coupling to test or com")
    assert rfin_term.worst_move(coupled_through(0), 0.5, 1.0) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("coupling, dut", [(0.3, 0.5), (0.1, -0.4j)])
def test_coupled_antenna_matches_the_closed_form(coupling, dut):
    print(f"ant coupled by {coupling} to com, LNA at {dut}")
    expected = abs(dut) ** 2 * coupling ** 2 / (1 - coupling ** 2 * abs(dut))
    assert rfin_term.worst_move(coupled_through(coupling), dut, 1.0) == pytest.approx(expected, rel=1e-4)


def test_larger_coupling_moves_more_in_both_orders():
    print("two couplings, compared both ways")
    small = rfin_term.worst_move(coupled_through(0.05), 0.3, 1.0)
    large = rfin_term.worst_move(coupled_through(0.1), 0.3, 1.0)
    assert large > 3.9 * small and small < large


def test_garbled_or_missing_parameters_fail(tmp_path):
    print("a parameter file with a word for a number, then no file")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "params_tt.txt").write_text("# generated\nswitch_test_s11_re bad\n")
    with pytest.raises(SystemExit):
        rfin_term.table(str(tmp_path), ["tt"])
    with pytest.raises(SystemExit):
        rfin_term.table(str(tmp_path), ["slow_hot"])
