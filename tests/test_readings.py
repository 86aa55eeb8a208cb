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


def test_offsets_shared_only_from_a_single_tone_off_row(tmp_path):
    print("a load without its own tone-off row is refused when the file holds several")
    loads = {"die1": synth.TEST_LOADS["t2"], "die2": synth.TEST_LOADS["t5"]}
    text = synth.test_file(loads=loads)
    lines = text.splitlines()
    shared = read_readings(write(tmp_path / "one.csv", text))
    assert shared.tone_off("die2") == shared.tone_off("off")
    several = lines[:2] + [synth.off_row("die1").strip()] + lines[2:]
    readings = read_readings(write(tmp_path / "two.csv", "\n".join(several) + "\n"))
    assert readings.tone_off("die1") == readings.tone_off("off")
    with pytest.raises(ReadingError, match="die2 has no single tone-off row"):
        readings.tone_off("die2")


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


BAD_BYTES = [
    ("binary", bytes(range(256)) * 4),
    ("latin-1 text", "load,tone_dbm,v3,v4,v5,v6\nmatch,-10,0.001,0.002,0.003,0.004\n\u00b5\n".encode("latin-1")),
    ("nul bytes in text", b"load,tone_dbm,v3,v4,v5,v6\nmatch,-10,0.001,\x000.002,0.003,0.004\n"),
]


def run_cli(capsys, args):
    status = cli.main(args)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("name,data", BAD_BYTES, ids=[name for name, _ in BAD_BYTES])
@pytest.mark.parametrize("role", ["cal --det", "cal --loads", "gamma --det", "gamma --cal"])
def test_binary_or_non_utf8_file_refused(tmp_path, capsys, name, data, role):
    print(f"{role} given a {name} file")
    bad = tmp_path / "bad.bin"
    bad.write_bytes(data)
    loads = write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS))
    det = write(tmp_path / "cal.csv", synth.cal_file())
    cal_json = tmp_path / "cal.json"
    assert cli.main(["cal", "--loads", loads, "--det", det, "--out", str(cal_json)]) == 0
    test = write(tmp_path / "test9.csv", synth.test_file())
    capsys.readouterr()

    args = {
        "cal --det": ["cal", "--loads", loads, "--det", str(bad)],
        "cal --loads": ["cal", "--loads", str(bad), "--det", det],
        "gamma --det": ["gamma", "--cal", str(cal_json), "--det", str(bad)],
        "gamma --cal": ["gamma", "--cal", str(bad), "--det", test],
    }[role]
    status, out, err = run_cli(capsys, args)
    assert status == 2
    assert out == ""
    assert "azo-reflect: error:" in err and str(bad) in err
    assert "Traceback" not in err


def test_binary_file_refused_by_installed_command(tmp_path):
    print("the command's own process exits 2 on a binary reading file")
    import subprocess
    import sys as system
    bad = tmp_path / "bad.bin"
    bad.write_bytes(bytes(range(256)))
    loads = write(tmp_path / "cal6.csv", synth.loads_file(synth.CAL_LOADS))
    result = subprocess.run([system.executable, "-m", "azo_reflect", "cal", "--loads", loads, "--det", str(bad)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr and "not UTF-8" in result.stderr


def test_repeats_averaged(tmp_path):
    print("V4: repeated readings of one state are averaged")
    header = synth.HEADER_TESTER
    off = "off,,0.001,0.002,0.003,0.004,0,1,2,3,0,0,0,0,A\n"
    first = "lna,-10,-0.005000,-0.006000,-0.007000,-0.004000,0,1,2,3,0,0,0,0,A\n"
    second = "lna,-10,-0.005002,-0.005998,-0.007000,-0.004001,0,1,2,3,0,0,0,0,A\n"
    readings = read_readings(write(tmp_path / "two.csv", header + off + first + second))
    [row] = readings.tone_on()
    assert row.repeats == 2
    assert row.volts == pytest.approx((-0.005001, -0.005999, -0.007000, -0.0040005), abs=1e-12)
    print("and the tone-off repeats as well, whatever their order in the file")
    again = "off,,0.001003,0.002,0.003,0.004,0,1,2,3,0,0,0,0,A\n"
    readings = read_readings(write(tmp_path / "off.csv", header + first + again + off))
    assert readings.tone_off("lna", "A", False)[0] == pytest.approx(0.0010015, abs=1e-12)


@pytest.mark.parametrize("spread_uv, accepted", [(7.6, True), (8.4, False)])
def test_repeats_that_disagree_refused(tmp_path, spread_uv, accepted):
    from azo_reflect.readings import DIE_NOISE, METER_ACCURACY, REPEAT_SPREAD
    print(f"two repeats {spread_uv} uV apart, against the meter's span of 4 uV and four times the die's 1 uV")
    assert (METER_ACCURACY, DIE_NOISE) == (pytest.approx(2e-6), pytest.approx(1e-6))
    assert REPEAT_SPREAD == pytest.approx(8e-6)
    header = synth.HEADER_TESTER
    off = "off,,0.001,0.002,0.003,0.004,0,1,2,3,0,0,0,0,A\n"
    first = "lna,-10,-0.005,-0.006,-0.007,-0.004,0,1,2,3,0,0,0,0,A\n"
    second = f"lna,-10,-0.005,-0.006,{-0.007 + spread_uv * 1e-6:.9f},-0.004,0,1,2,3,0,0,0,0,A\n"
    for text in (header + off + first + second, header + off + second + first):
        path = write(tmp_path / "repeats.csv", text)
        if accepted:
            assert read_readings(path).tone_on()[0].repeats == 2
        else:
            with pytest.raises(ReadingError, match="repeats of v5 spread over 8.4 uV, more than the 8 uV"):
                read_readings(path)


def test_rows_of_two_dies_are_not_repeats(tmp_path):
    print("rows of one load on two dies stay apart, each with its own offsets")
    header = synth.HEADER_TESTER
    text = header + "".join([
        "off,,0.001,0.002,0.003,0.004,0,1,2,3,0,0,0,0,A\n",
        "off,,0.002,0.002,0.003,0.004,0,1,2,3,0,0,0,0,B\n",
        "lna,-10,-0.005,-0.006,-0.007,-0.004,0,1,2,3,0,0,0,0,A\n",
        "lna,-10,-0.009,-0.006,-0.007,-0.004,0,1,2,3,0,0,0,0,B\n",
    ])
    readings = read_readings(write(tmp_path / "dies.csv", text))
    rows = readings.tone_on()
    assert [r.die for r in rows] == ["A", "B"]
    assert readings.offsets(rows[0])[0] == pytest.approx(0.001)
    assert readings.offsets(rows[1])[0] == pytest.approx(0.002)
    print("and a die without a tone-off row of its own borrows none")
    lone = text.replace("off,,0.002,0.002,0.003,0.004,0,1,2,3,0,0,0,0,B\n", "")
    readings = read_readings(write(tmp_path / "lone.csv", lone))
    with pytest.raises(ReadingError, match="no tone-off row of die B"):
        readings.offsets(readings.tone_on()[1])


@pytest.mark.parametrize("cells, message", [
    ("0,1,2,3,0,1,0,0,A", "ref_on changed within the row"),
    ("0,1,2,3,0,0,0,2,A", "must read 0 or 1"),
    ("0,1,2,3,0,0,0,0,", "die is empty"),
])
def test_damaged_tester_columns_refused(tmp_path, cells, message):
    print(f"a tester's columns damaged: {message}")
    text = synth.HEADER_TESTER + "off,,0.001,0.002,0.003,0.004,0,1,2,3,0,0,0,0,A\n" + f"lna,-10,-0.005,-0.006,-0.007,-0.004,{cells}\n"
    with pytest.raises(ReadingError, match=message):
        read_readings(write(tmp_path / "bad.csv", text))


def test_columns_in_another_order_refused(tmp_path):
    print("the optional columns come in their fixed order")
    text = "load,tone_dbm,v3,v4,v5,v6,ref_on3,ref_on4,ref_on5,ref_on6,idx3,idx4,idx5,idx6\n"
    text += "off,,0.001,0.002,0.003,0.004,0,0,0,0,0,1,2,3\n"
    with pytest.raises(ReadingError, match="header must be"):
        read_readings(write(tmp_path / "bad.csv", text))
