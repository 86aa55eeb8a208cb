"""Per-die correction from the reference state, on synthetic dies with known answers"""

import json

import pytest

import synth
from azo_reflect import cli
from azo_reflect.readings import ReadingError

SORT = (27.0, 1.2)

# Another die: its ports couple 6 % more, 4 % less and 3 % more than port 3's
GAINS = {4: 1.06, 5: 0.96, 6: 1.03}


def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.fixture
def characterised(tmp_path):
    loads = write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS))
    det = write(tmp_path / "cal.csv", synth.cal_file())
    ref = write(tmp_path / "ref.csv", synth.ref_file())
    path = tmp_path / "cal.json"
    assert cli.main(["cal", "--loads", loads, "--det", det, "--ref", ref, "--temp", "27", "--vdd", "1.2",
                     "--out", str(path)]) == 0
    return str(path)


def die_files(tmp_path, gains, name="die"):
    coupling = synth.scaled(synth.COUPLING, gains)
    test = write(tmp_path / f"{name}_test9.csv", synth.test_file(coupling=coupling))
    ref = write(tmp_path / f"{name}_ref.csv", synth.ref_file(coupling=coupling))
    return test, ref


def worst(results):
    return max(abs(r["gamma"] - synth.TEST_LOADS[r["load"]]) for r in results)


def test_reference_kept_in_calibration(characterised):
    print("cal --ref keeps the reference ratios")
    data = json.loads(open(characterised).read())
    assert data["reference"]["load"] == "ref"
    assert set(data["reference"]["ratios"]) == {"4", "5", "6"}


def test_known_answer_with_reference(characterised, tmp_path):
    print("another die's coupling is corrected from its reference")
    test, ref = die_files(tmp_path, GAINS)
    carried = worst(cli.measure(characterised, test))
    corrected = worst(cli.measure(characterised, test, ref_path=ref, condition=SORT))
    print(f"worst error carried {carried:.4f}, corrected {corrected:.5f}")
    assert carried > 0.03
    assert corrected < 2e-3


def test_reference_of_another_die_swapped_in(characterised, tmp_path):
    print("a third die's reference applied to the die's loads moves the reading")
    test, _ = die_files(tmp_path, GAINS)
    _, other = die_files(tmp_path, {4: 0.97, 5: 1.04, 6: 0.98}, name="other")
    results = cli.measure(characterised, test, ref_path=other, condition=SORT)
    print(f"worst error with the other die's reference {worst(results):.4f}")
    assert worst(results) > 0.03


@pytest.mark.parametrize("damage", ["header", "two rows", "no tone-off", "text", "other level", "other load"])
def test_garbled_reference_refused(characterised, tmp_path, damage):
    print(f"a damaged reference file ({damage}) is refused")
    test, ref = die_files(tmp_path, GAINS)
    text = open(ref).read()
    lines = text.splitlines()
    if damage == "header":
        text = text.replace("v4,v5", "v5,v4")
    elif damage == "two rows":
        text += lines[-1].replace("-10", "-7") + "\n"
    elif damage == "no tone-off":
        text = "\n".join([lines[0], lines[2]]) + "\n"
    elif damage == "text":
        text = text.replace(lines[2].split(",")[3], "n/a")
    elif damage == "other level":
        text = synth.ref_file(coupling=synth.scaled(synth.COUPLING, GAINS), tone_dbm=-7)
    else:
        text = synth.ref_file(coupling=synth.scaled(synth.COUPLING, GAINS), name="match")
    with pytest.raises(ReadingError):
        cli.measure(characterised, test, ref_path=write(tmp_path / "bad_ref.csv", text), condition=SORT)


def test_reference_outside_spread_refused(characterised, tmp_path):
    print("a reference 30 % off on one port is refused with a clear error")
    test, ref = die_files(tmp_path, {4: 1.30})
    with pytest.raises(ReadingError, match="outside the characterised spread"):
        cli.measure(characterised, test, ref_path=ref, condition=SORT)


def test_calibration_without_reference_refused(tmp_path):
    print("gamma --ref with a calibration that kept no reference")
    loads = write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS))
    path = tmp_path / "cal.json"
    path.write_text(json.dumps(cli.calibrate(loads, write(tmp_path / "cal.csv", synth.cal_file()))))
    test, ref = die_files(tmp_path, GAINS)
    with pytest.raises(ReadingError, match="no reference"):
        cli.measure(str(path), test, ref_path=ref, condition=SORT)


def test_command_line_with_reference(characterised, tmp_path, capsys):
    print("gamma --ref through the command line")
    test, ref = die_files(tmp_path, GAINS)
    known = write(tmp_path / "known.csv", synth.loads_file(synth.TEST_LOADS))
    assert cli.main(["gamma", "--cal", characterised, "--det", test, "--ref", ref, "--temp", "27", "--vdd", "1.2",
                     "--loads", known]) == 0
    assert "reference state applied" in capsys.readouterr().err


def test_other_sort_condition_refused(characterised, tmp_path):
    print("a die sorted at 85 C is refused with a calibration characterised at 27 C")
    test, ref = die_files(tmp_path, GAINS)
    with pytest.raises(ReadingError, match="sort condition"):
        cli.measure(characterised, test, ref_path=ref, condition=(85.0, 1.2))
    with pytest.raises(ReadingError, match="sort condition"):
        cli.measure(characterised, test, ref_path=ref, condition=(27.0, 1.08))


def test_reading_that_repeats_the_reference_refused(characterised, tmp_path):
    print("a test sequence that ran in the reference state is refused")
    coupling = synth.scaled(synth.COUPLING, GAINS)
    _, ref = die_files(tmp_path, GAINS)
    text = synth.test_file(loads={"lna": synth.REFERENCE_GAMMA}, coupling=coupling, idx=True)
    with pytest.raises(ReadingError, match="repeat the die's reference"):
        cli.measure(characterised, write(tmp_path / "lna.csv", text), ref_path=ref, condition=SORT)


def test_condition_needed_with_reference(characterised, tmp_path):
    print("gamma --ref without the sort condition")
    test, ref = die_files(tmp_path, GAINS)
    with pytest.raises(ReadingError, match="sort condition"):
        cli.measure(characterised, test, ref_path=ref)
