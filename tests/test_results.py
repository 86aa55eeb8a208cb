"""Coil case table of the results generator"""

import tomllib
from pathlib import Path

import pytest

from doc.results import HEADER, ResultsError, coil_cases, coil_table, replace_section

CONFIG = Path(__file__).resolve().parent.parent / "crossings" / "azo_coils.toml"
ROWS = tomllib.loads(CONFIG.read_text())["spec"]
FIGURES = {"gain_min_db": 10.5, "nf_db": 3.1, "s11_max_db": -15.2, "k_min": 1.13,
           "k_min_ghz": 18.2, "gain_peak_ghz": 17.6, "ic_finger_ma": 0.6}


def write_case(root, q, corner, changes=None, statuses=None, drop=None):
    figures = dict(FIGURES, **(changes or {}))
    if drop:
        del figures[drop]
    spec = root / f"q{q}_{corner}" / "spec"
    (spec / "rf" / corner).mkdir(parents=True)
    (spec / "rf" / corner / "run.log").write_text(
        "Circuit: rf\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))

    # Write the verdicts as signoff's spec/table.md lays them out
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in ROWS:
        limit = f"at least {row['min']}" if "min" in row else f"at most {row['max']}"
        status = (statuses or {}).get(row["name"], "met on the schematic")
        lines.append(f"| {row['about']} | {limit} | 1 | {row.get('unit', '')} | {corner} | 1 | 1 | {status} |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")


def section(root):
    rows, cases = coil_cases(str(root), str(CONFIG))
    return coil_table(rows, cases, "Coil cases", "Test cases."), cases


def test_known_cases_give_their_figures_and_miss(tmp_path):
    print("K of 1.13 met at Q = 15 and 0.95 missed at Q = 20, both at fast_cold")
    write_case(tmp_path, 15, "fast_cold")
    write_case(tmp_path, 20, "fast_cold", {"k_min": 0.95, "k_min_ghz": 17.4},
               {"k": "missed on the schematic"})
    text, cases = section(tmp_path)
    assert [case["q"] for case in cases] == [15, 20]
    assert "     - k_min (at least 1)" in text
    assert "     - gain_min_db (at least 9 dB)" in text
    assert "     - 0.95\n     - 17.4\n" in text
    assert "Row k is missed with every coil at Q = 20 at fast_cold: k_min is 0.95 against at least 1." in text
    assert text.count("     - none") == 1


def test_all_met_says_so(tmp_path):
    print("two cases with every row met")
    write_case(tmp_path, 10, "slow_hot", {"gain_min_db": 9.6})
    write_case(tmp_path, 10, "fast_cold", {"s11_max_db": -14.4})
    text, _ = section(tmp_path)
    assert "Every row was met in each of the 2 cases." in text
    assert "     - 9.6\n" in text and "     - -14.4\n" in text
    assert "is missed" not in text


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_cases_sorted_by_corner_then_q_in_both_orders(tmp_path, first):
    print(f"Q = 5 and 10 at two corners, {first} corner written first")
    corners = ["slow_hot", "fast_cold"] if first == "slow" else ["fast_cold", "slow_hot"]
    for corner in corners:
        for q in (10, 5):
            write_case(tmp_path, q, corner, {"k_min": q / 10 + (corner == "slow_hot")})
    _, cases = section(tmp_path)
    assert [(case["corner"], case["q"]) for case in cases] == [
        ("slow_hot", 5), ("slow_hot", 10), ("fast_cold", 5), ("fast_cold", 10)]
    assert [float(case["figures"]["k_min"]) for case in cases] == [1.5, 2.0, 0.5, 1.0]


def test_missing_or_garbled_cases_refused(tmp_path):
    print("no cases, a figure left out, an unmeasured row, no table")
    with pytest.raises(ResultsError):
        section(tmp_path)

    write_case(tmp_path / "a", 10, "fast_cold", drop="k_min_ghz")
    with pytest.raises(ResultsError, match="k_min_ghz"):
        section(tmp_path / "a")

    write_case(tmp_path / "b", 10, "fast_cold", statuses={"nf": "not measured"})
    with pytest.raises(ResultsError, match="nf"):
        section(tmp_path / "b")

    write_case(tmp_path / "c", 10, "fast_cold")
    (tmp_path / "c" / "q10_fast_cold" / "spec" / "table.md").unlink()
    with pytest.raises(ResultsError, match="table.md"):
        section(tmp_path / "c")


def test_section_replaced_and_the_rest_kept(tmp_path):
    print("an old coil section after a bench table, replaced twice")
    bench = "Results at the crossings\n========================\n\nSource.\n\nrf\n--\n\n   * - k_min\n     - 1.2\n"
    path = tmp_path / "crossings.rst"
    path.write_text(f"{HEADER}\n\n{bench}\nCoil cases\n==========\n\nOld.\n")
    new = "Coil cases\n==========\n\nNew.\n"
    text = replace_section(str(path), "Coil cases", new)
    assert text == f"{HEADER}\n\n{bench}\n{new}"
    path.write_text(text)
    assert replace_section(str(path), "Coil cases", new) == text

    print("a coil section added to a file without one, and a hand-written file refused")
    path.write_text(f"{HEADER}\n\n{bench}\n")
    assert replace_section(str(path), "Coil cases", new) == f"{HEADER}\n\n{bench}\n{new}"
    path.write_text("Design notes\n============\n")
    with pytest.raises(ResultsError):
        replace_section(str(path), "Coil cases", new)
