"""Garbled, truncated and incomplete input files"""

import pytest

import synth
from azo_reflect import cli
from azo_reflect.readings import ReadingError, read_loads, read_readings


def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("damage", [
    ("truncated", lambda t: t[: len(t) - 25]),
    ("letter in a number", lambda t: t.replace("-10,", "-1O,", 1)),
    ("missing field", lambda t: t.replace("\nc3,-10,", "\nc3,", 1)),
    ("wrong header", lambda t: t.replace("v6", "v7", 1)),
    ("blank line", lambda t: t.replace("\nc2", "\n\nc2", 1)),
    ("nan", lambda t: t.replace("-10,", "-10,nan,", 1).replace(",nan,", ",", 0)),
    ("empty", lambda t: ""),
    ("volts out of range", lambda t: t.replace("\nc1,-10,", "\nc1,-10,7.5,", 1)),
])
def test_damaged_readings_refused(tmp_path, damage):
    name, change = damage
    print(f"reading file damaged: {name}")
    good = synth.cal_file()
    bad = change(good)
    assert bad != good
    with pytest.raises(ReadingError):
        reading = read_readings(write(tmp_path / "bad.csv", bad))
        # a file that still parses must at least miss a column's worth of data
        cli.calibrate(write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS)), reading.path)


def test_no_tone_off_row(tmp_path):
    print("a file with no tone-off row has unknown offsets")
    text = "".join(l + "\n" for l in synth.cal_file().splitlines() if not l.startswith("off,"))
    with pytest.raises(ReadingError, match="tone-off"):
        read_readings(write(tmp_path / "cal.csv", text)).tone_off()


def test_missing_calibration_load(tmp_path):
    print("a calibration load without readings")
    text = "".join(l + "\n" for l in synth.cal_file().splitlines() if not l.startswith("c4,"))
    with pytest.raises(ReadingError, match="c4"):
        cli.calibrate(write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS)),
                      write(tmp_path / "cal.csv", text))


def test_loads_file_checked(tmp_path):
    print("known loads must be passive and complete")
    with pytest.raises(ReadingError):
        read_loads(write(tmp_path / "l.csv", "load,re,im\nx,1.2,0\n"))
    with pytest.raises(ReadingError):
        read_loads(write(tmp_path / "l.csv", "load,re,im\nx,0.1\n"))


def test_garbled_cal_json(tmp_path):
    print("a garbled calibration file")
    with pytest.raises(ReadingError):
        cli.load_cal(write(tmp_path / "cal.json", '{"format": "azo-reflect-cal 1", "detectors": {'))
    assert cli.main(["gamma", "--cal", str(tmp_path / "cal.json"),
                     "--det", write(tmp_path / "t.csv", synth.test_file())]) != 0
