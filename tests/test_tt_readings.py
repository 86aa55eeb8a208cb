"""Calibration on the readings of the gamma bench at tt, in every order of v4..v6"""

import itertools
from pathlib import Path

import pytest

from azo_reflect import cli
from azo_reflect.readings import ReadingError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "bench"


def reorder(text, order):
    lines = text.splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        cells = line.split(",")
        volts = dict(zip((3, 4, 5, 6), cells[2:]))
        out.append(",".join(cells[:2] + [volts[p] for p in order]))
    return "\n".join(out) + "\n"


def test_tt_readings_in_order(tt_cal):
    print("nine tt test loads in the wired order")
    results = cli.measure(tt_cal, str(CASES / "tt_test9.csv"), str(BENCH / "test9.csv"))
    assert max(r["err"] for r in results) < 0.05


@pytest.mark.parametrize("order", [o for o in itertools.permutations((4, 5, 6)) if o != (4, 5, 6)])
def test_tt_readings_in_wrong_order_refused(tt_cal, tmp_path, order):
    print(f"tt test loads with columns read as {order}")
    path = tmp_path / "test9.csv"
    path.write_text(reorder((CASES / "tt_test9.csv").read_text(), (3, *order)))
    with pytest.raises(ReadingError):
        cli.measure(tt_cal, str(path))
