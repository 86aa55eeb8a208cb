"""Readers and arithmetic of the datasheet generator"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

# Two frequencies of a known 2-port at each pair of ports
S_AZO = np.array([[[0.1 + 0.2j, 0.01j], [2.0 - 1.0j, -0.3]],
                  [[0.2 - 0.1j, 0.02], [1.5 + 0.5j, 0.25j]]])
S_LNA = np.array([[[0.5, 0.05 - 0.02j], [3.0j, 0.6 - 0.1j]],
                  [[0.4 + 0.1j, 0.04], [2.5, 0.5j]]])
FREQ = np.array([24e9, 24.1e9])
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2", "s_3_3", "s_4_3", "s_3_4", "s_4_4")


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def write_wide(path, k=None, drop=None, garble=None):
    """An rf_wide.dat as ngspice writes it: complex vectors in two columns under one name, K in one."""
    columns = {"s_1_1": S_AZO[:, 0, 0], "s_2_1": S_AZO[:, 1, 0], "s_1_2": S_AZO[:, 0, 1], "s_2_2": S_AZO[:, 1, 1],
               "s_3_3": S_LNA[:, 0, 0], "s_4_3": S_LNA[:, 1, 0], "s_3_4": S_LNA[:, 0, 1], "s_4_4": S_LNA[:, 1, 1]}
    header = ["frequency"] + [n for n in NAMES for _ in range(2)] + ["k_wide"]
    lines = [" ".join(header)]
    for row in range(len(FREQ)):
        cells = [FREQ[row]]
        for name in NAMES:
            cells += [columns[name][row].real, columns[name][row].imag]
        cells.append(rollett(S_AZO)[row] if k is None else k[row])
        text = [f"{c:.10e}" for c in cells]
        if row == drop:
            text = text[:-1]
        if row == garble:
            text[3] = "1.2e-0x"
        lines.append(" ".join(text))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wide_sweep_reads_known_values(tmp_path):
    print("two rows of known S at ports 1 to 4 and their K")
    sweep = datasheet.wide_sweep(str(write_wide(tmp_path / "rf_wide.dat")))
    assert sweep["frequency"] == pytest.approx(FREQ)
    assert sweep["s_2_1"] == pytest.approx(S_AZO[:, 1, 0])
    assert sweep["s_1_2"] == pytest.approx(S_AZO[:, 0, 1])
    assert sweep["s_4_3"] == pytest.approx(S_LNA[:, 1, 0])
    assert np.real(sweep["k_wide"]) == pytest.approx(rollett(S_AZO))


@pytest.mark.parametrize("fault", ["drop", "garble"])
def test_wide_sweep_refuses_a_bad_line(tmp_path, fault):
    print(f"second row {fault}d")
    path = write_wide(tmp_path / "rf_wide.dat", **{fault: 1})
    with pytest.raises(datasheet.DatasheetError, match=":3:"):
        datasheet.wide_sweep(str(path))


def test_wide_sweep_refuses_a_k_that_does_not_fit_its_columns(tmp_path):
    print("k_wide doubled, as if the columns were read out of order")
    path = write_wide(tmp_path / "rf_wide.dat", k=2 * rollett(S_AZO))
    with pytest.raises(datasheet.DatasheetError, match="k_wide"):
        datasheet.wide_sweep(str(path))


def test_wide_sweep_refuses_a_missing_file(tmp_path):
    print("no rf_wide.dat")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.wide_sweep(str(tmp_path / "rf_wide.dat"))


def test_two_port_puts_each_entry_in_place(tmp_path):
    print("S21 goes to row 2, column 1, for the IP and for the LNA alone")
    sweep = datasheet.wide_sweep(str(write_wide(tmp_path / "rf_wide.dat")))
    assert datasheet.two_port(sweep, "azo") == pytest.approx(S_AZO)
    assert datasheet.two_port(sweep, "lna") == pytest.approx(S_LNA)


def test_touchstone_round_trip(tmp_path):
    import skrf
    print("a known 2-port written and read back by scikit-rf")
    path = str(tmp_path / "azo_tt.s2p")
    datasheet.write_touchstone(path, FREQ, S_AZO, "known 2-port")
    network = skrf.Network(path)
    assert network.f == pytest.approx(FREQ)
    assert network.s == pytest.approx(S_AZO)
    assert network.z0 == pytest.approx(50)


@pytest.mark.parametrize("values", [
    {"tt": 2.0, "slow_hot": 1.0, "slow_cold": 3.0, "fast_cold": None},
    {"tt": 2.0, "slow_hot": 3.0, "slow_cold": 1.0, "fast_cold": None},
])
def test_spread_over_corners(values):
    print(f"least, typical and greatest of {values}")
    assert datasheet.spread(values) == (1.0, 2.0, 3.0)


def test_spread_of_one_corner_has_no_range():
    print("a figure at tt alone")
    assert datasheet.spread({"tt": 6.8, "slow_hot": None}) == (None, 6.8, None)


@pytest.mark.parametrize("order", [(40.0, 50.0), (50.0, 40.0)])
def test_worst_sample_by_the_row_direction(order):
    print(f"two mismatch samples {order}")
    found = {"psrr": {"tt": [{"psrr_min_db": v} for v in order]}}
    assert datasheet.corner_values(found, "psrr", "psrr_min_db", ["tt"], lower_is_worse=True)["tt"] == 40.0
    assert datasheet.corner_values(found, "psrr", "psrr_min_db", ["tt"], lower_is_worse=False)["tt"] == 50.0


def test_sample_without_the_figure_fails():
    print("one of two samples printed nothing")
    found = {"psrr": {"tt": [{"psrr_min_db": 40.0}, {}]}}
    with pytest.raises(datasheet.DatasheetError, match="1 of 2"):
        datasheet.corner_values(found, "psrr", "psrr_min_db", ["tt"])


def test_limit_at_fewer_corners_is_covered():
    print("main_typ at tt is covered by main at every corner; the stretch row stays")
    corners = ["tt", "slow_hot"]
    rows = [{"name": "main_typ", "max": 0.05, "corners": ["tt"]}, {"name": "main", "max": 0.05},
            {"name": "main_stretch", "max": 0.03, "stretch": True}]
    assert datasheet.merged_limits(rows, corners) == "at most 0.05; at most 0.03 (stretch)"
    assert datasheet.merged_limits([{"name": "idd", "max": 10, "corners": ["tt"]}], corners) == "at most 10 at tt"


def test_pending_list(tmp_path):
    print("a comment, a row of the sign-off and a row of the project")
    path = tmp_path / "pending"
    path.write_text("# open items\n\nazo:spec:ripple_share   missed at slow_hot\ndatasheet  not built\n")
    assert datasheet.read_pending(str(path)) == [("azo:spec:ripple_share", "missed at slow_hot"),
                                                 ("datasheet", "not built")]


@pytest.mark.parametrize("row", ["azo:spec:ripple_share", "azo::ripple_share missed", "a:b:c:d missed",
                                 "(0.34 %) missed", "datasheet  listed twice"])
def test_pending_list_refuses_a_garbled_row(tmp_path, row):
    print(f"garbled row {row!r}")
    path = tmp_path / "pending"
    path.write_text(f"datasheet  not built\n{row}\n")
    with pytest.raises(datasheet.DatasheetError, match=":2:"):
        datasheet.read_pending(str(path))


def test_pins_read_and_refused(tmp_path):
    print("pins.csv with three rows, then with a garbled cell")
    path = tmp_path / "pins.csv"
    path.write_text("time_ns,tp_p,tp_n,ready,done\n0.000,0.5,0.4,0,0\n0.500,0.6,0.4,1.2,0\n1.000,0.7,0.4,0,1.2\n")
    pins = datasheet.read_pins(str(path))
    assert pins["tp_p"] - pins["tp_n"] == pytest.approx([0.1, 0.2, 0.3])
    assert pins["done"][-1] == 1.2
    path.write_text("time_ns,tp_p,tp_n,ready,done\n0.000,0.5,0.4,0,0\n0.500,0.6,x,1.2,0\n")
    with pytest.raises(datasheet.DatasheetError, match=":3: tp_n"):
        datasheet.read_pins(str(path))


def test_reading_noise_needs_every_corner():
    print("the noise table stops when a corner has no noise run")
    figures = {name: 1.0 for name, _ in datasheet.READING_NOISE}
    found = {"noise": {corner: [figures] for corner in datasheet.CORNERS[:-1]}}
    with pytest.raises(datasheet.DatasheetError, match="every corner"):
        datasheet.reading_noise({"found": found, "folder": "runs"})
