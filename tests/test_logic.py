"""Summaries of the sequencer's Icarus runs, as bench/logic.py reads them"""

from pathlib import Path

import pytest

from bench import logic

CASES = Path(__file__).resolve().parent / "cases"

PASSED = """case 27: test_req edges 19832 ps after clk passed
cases = 27
failed cases: 0
checks = 1647
failures = 0
"""

FAILED = """FAIL 450 ns [readout] edge 18, dwelling pair 3: outputs 1100010000, expected 1100011000
case 2: readout failed (4 checks)
cases = 27
failed cases: 1
  readout
checks = 1651
failures = 4
FATAL: tb/azo_seq_tb.sv:514: the sequencer failed 4 checks
"""


def test_known_summaries():
    assert logic.judge(PASSED, 0, "failures") == 0
    assert logic.judge(FAILED, 1, "failures") == 4


def test_known_reset_log():
    text = (CASES / "logic_reset_unknown.log").read_text()
    assert logic.judge(text, 1, "unknown_outputs") == 1
    with pytest.raises(logic.RunError):
        logic.judge(text, 1, "failures")


def test_missing_summary():
    cut = PASSED.replace("failures = 0\n", "")
    with pytest.raises(logic.RunError, match="no 'failures ='"):
        logic.judge(cut, 0, "failures")
    with pytest.raises(logic.RunError, match="no 'checks ='"):
        logic.judge(PASSED.replace("checks = 1647\n", ""), 0, "failures")
    with pytest.raises(logic.RunError):
        logic.judge("", 0, "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = none", "failures = 2.5", "failures = -1", "failures =",
                                  "failures = 3 of 9"])
def test_garbled_summary(line):
    with pytest.raises(logic.RunError, match="garbled"):
        logic.judge(PASSED.replace("failures = 0", line), 0, "failures")


def test_repeated_or_empty_summary():
    with pytest.raises(logic.RunError, match="2 'failures ='"):
        logic.judge(PASSED + "failures = 0\n", 0, "failures")
    with pytest.raises(logic.RunError, match="no checks"):
        logic.judge(PASSED.replace("checks = 1647", "checks = 0"), 0, "failures")


def test_status_must_agree():
    with pytest.raises(logic.RunError, match="disagrees"):
        logic.judge(PASSED, 1, "failures")
    with pytest.raises(logic.RunError, match="disagrees"):
        logic.judge(FAILED, 0, "failures")


def test_no_figure_from_a_broken_run(monkeypatch, tmp_path, capsys):
    reset = (CASES / "logic_reset_unknown.log").read_text()
    outcomes = {"bench": (PASSED.replace("failures = 0", "failures = zero"), 0), "reset": (reset, 1)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda run, work: outcomes[run.name])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == "unknown_outputs = 1\n"


def test_figures_of_good_runs(monkeypatch, tmp_path, capsys):
    reset = "checks = 113\nunknown_outputs = 0\n"
    outcomes = {"bench": (FAILED, 1), "reset": (reset, 0)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda run, work: outcomes[run.name])
    logic.main()
    assert capsys.readouterr().out == "failures = 4\nunknown_outputs = 0\n"


def test_missing_source(tmp_path):
    run = logic.Run("bench", "azo_seq_tb", ("tb/azo_seq_tb.sv", "model/nomodel.sv"), "failures")
    with pytest.raises(logic.RunError, match="missing model/nomodel.sv"):
        logic.simulate(run, str(tmp_path))


def test_model_sources(monkeypatch, tmp_path):
    (tmp_path / "model").mkdir()
    monkeypatch.setattr(logic, "ROOT", str(tmp_path))
    with pytest.raises(logic.RunError, match="missing model/azo_model.sv"):
        logic.model_sources()
    for name in ("azo_model.sv", "detector.sv", "azo_model_pkg.sv", "readout_tb.sv", "params_tt.txt"):
        (tmp_path / "model" / name).write_text("")
    assert logic.model_sources() == ["model/azo_model_pkg.sv", "model/azo_model.sv", "model/detector.sv"]
    (tmp_path / "model" / "params_tt.txt").unlink()
    with pytest.raises(logic.RunError, match="missing model/params_tt.txt"):
        logic.model_sources()
