"""Resampling of the pins' waveform that main keeps for the datasheet"""

import pytest

from bench.main import keep_pins


def write_raw(path, rows, header="time v(tp_p) v(tp_n) v(ready) v(done)"):
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        for row in rows:
            handle.write(" " + " ".join(f"{v:.10e}" for v in row) + "\n")


def test_ramp_resampled_on_the_grid(tmp_path):
    print("a ramp of 1 V/ns and its mirror, sampled unevenly, on a 0.5 ns grid")
    times = [0.0, 0.3e-9, 0.35e-9, 1.1e-9, 2.0e-9]
    rows = [[t, t * 1e9, -t * 1e9, 0.0, 1.2] for t in times]
    raw, out = tmp_path / "pins_raw.dat", tmp_path / "pins.csv"
    write_raw(raw, rows)
    count = keep_pins(str(raw), str(out))
    lines = out.read_text().splitlines()
    assert lines[0] == "time_ns,tp_p,tp_n,ready,done"
    assert count == 5
    values = [[float(v) for v in line.split(",")] for line in lines[1:]]
    assert [v[0] for v in values] == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])
    assert [v[1] for v in values] == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0], abs=1e-6)
    assert [v[2] for v in values] == pytest.approx([0.0, -0.5, -1.0, -1.5, -2.0], abs=1e-6)
    assert not raw.exists()


def test_garbled_line_fails(tmp_path):
    print("a line with a word among the numbers")
    raw = tmp_path / "pins_raw.dat"
    write_raw(raw, [[0.0, 0.1, 0.1, 0.0, 0.0]])
    with open(raw, "a") as handle:
        handle.write(" 1e-9 0.2 bad 0 0\n")
    with pytest.raises(SystemExit):
        keep_pins(str(raw), str(tmp_path / "pins.csv"))


def test_missing_header_or_file_fails(tmp_path):
    print("a file without vector names, and no file")
    raw = tmp_path / "pins_raw.dat"
    raw.write_text(" 0 0.1 0.1 0 0\n 1e-9 0.2 0.2 0 0\n")
    with pytest.raises(SystemExit):
        keep_pins(str(raw), str(tmp_path / "pins.csv"))
    with pytest.raises(FileNotFoundError):
        keep_pins(str(tmp_path / "none.dat"), str(tmp_path / "pins.csv"))
