"""The carry bench's meter draws and figure lines"""

import os
import re
import sys
from pathlib import Path

import pytest

import synth
from azo_reflect.readings import read_readings

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import carry  # noqa: E402
import testpath  # noqa: E402

TABLE = ("load,tone_dbm,re,im,mag,deg,residual,ref_re,ref_im,err,correction\n"
         + "".join(f"t{n},-10,0,0,0,0,0,0,0,{err},reference\n"
                   for n, err in enumerate((0.01, 0.03, 0.02, 0.001, 0.004, 0.005, 0.006, 0.007, 0.008), 1)))


def test_worst_error_in_both_orders():
    print("the worst of nine errors, wherever it stands")
    assert carry.worst_error(TABLE) == pytest.approx(0.03)
    lines = TABLE.splitlines()
    assert carry.worst_error("\n".join([lines[0]] + lines[:0:-1]) + "\n") == pytest.approx(0.03)


def test_worst_error_needs_nine_loads():
    print("a table of eight loads, or without errors, fails")
    with pytest.raises(SystemExit):
        carry.worst_error("\n".join(TABLE.splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit):
        carry.worst_error(TABLE.replace(",err,", ",error,"))


def test_meter_draws(tmp_path):
    print("each state read twice, each reading within the accuracy and seeded")
    source = tmp_path / "die.csv"
    source.write_text(synth.die_file())
    first, second = tmp_path / "a.csv", tmp_path / "b.csv"
    carry.with_meter(str(source), str(first), 7, 2e-6, 2)
    carry.with_meter(str(source), str(second), 7, 2e-6, 2)
    assert first.read_text() == second.read_text()
    exact = source.read_text().splitlines()
    noisy = first.read_text().splitlines()
    assert noisy[0] == exact[0]
    assert len(noisy) == 1 + 2 * (len(exact) - 1)
    deviations = []
    for n, line in enumerate(noisy[1:]):
        truth = exact[1 + n // 2].split(",")
        cells = line.split(",")
        assert cells[:2] == truth[:2] and cells[6:] == truth[6:]
        deviations += [float(a) - float(b) for a, b in zip(cells[2:6], truth[2:6])]
    print(f"largest deviation {max(map(abs, deviations)) * 1e6:.2f} uV over {len(deviations)} readings")
    assert max(map(abs, deviations)) <= 2e-6 + 1e-12
    assert max(map(abs, deviations)) > 1e-6
    assert min(deviations) < 0 < max(deviations)
    print("and azo-reflect averages the two repeats of every state")
    readings = read_readings(str(first))
    assert len(readings.rows) == len(exact) - 1
    assert {row.repeats for row in readings.rows} == {2}


def test_figure_lines_named_once():
    print("V6: the bench prints each figure once, the uncorrected one under its own name")
    lines = carry.figures(TABLE, TABLE.replace(",0.03,", ",0.02,"), [0.025, 0.031], 0, 1000, 12.5)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["as_is_err_max"]) == pytest.approx(0.03)
    assert float(values["err_max"]) == pytest.approx(0.02)
    assert float(values["err_meter_max"]) == pytest.approx(0.031)
    assert "as_is_err_max" not in " ".join(carry.figures(None, TABLE, [0.01], 0, 1, 1.0))


def test_child_figure_lines_not_forwarded(capsys):
    print("V6: a child's figure line is passed on as text, not as a figure")
    testpath.forward("correction: applied\nerr_max = 0.0236\n  cpu_s=12\nworst error: 0.1\n")
    err = capsys.readouterr().err
    figure = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.]", re.M)
    assert not figure.search(err)
    assert "0.0236" in err and "correction: applied" in err


@pytest.mark.parametrize("reads", [1, 2, 4])
def test_die_noise_on_every_reading(reads):
    import numpy as np
    import reading_noise as rn
    print(f"{reads} readings a state: every row of the carry file gets the die's noise on every pair")
    freq = np.geomspace(1e-2, 1e7, 91)
    matrices = {pair: rn.covariance(freq, np.sqrt(1e-12 / freq), rn.sort_starts(pair, reads)) for pair in rn.PAIRS}
    noise = carry.noise_of_rows(matrices, ["t1", "t2"], np.random.default_rng(5), reads)
    expected = {(load, n) for load in ("off", "ref", "t1", "t2") for n in range(reads)}
    assert set(noise) == expected
    assert all(set(values) == set(rn.PAIRS) for values in noise.values())
    assert all(value == 0.0 for value in noise[("off", 0)].values())
    assert 0 < abs(noise[("t1", 0)][3]) < 20e-6 and noise[("t1", 0)][3] != noise[("t2", 0)][3]
