"""Report reading of the sequencer's flow script"""

import shutil
from pathlib import Path

import pytest

from flow.figures import ReportError, figures, main, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"


def endpoint_row(name, required, actual, check):
    slack = required - actual if check == "setup" else actual - required
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"{name} (sg13g2_dfrbpq_1)   {required:9.4f} {actual:9.4f} {slack:9.4f} ({verdict})"


def two_row_report(path, check, rows):
    delay = "max" if check == "setup" else "min"
    lines = [
        f"{delay}_delay/{check} group clk",
        "",
        "                                      Required    Actual",
        "Endpoint                                 Delay     Delay     Slack",
        "-" * 66,
    ]
    lines += [endpoint_row(name, required, actual, check) for name, required, actual in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def timing_folder(root):
    for corner in ("slow", "fast"):
        (root / corner).mkdir(parents=True)
        shutil.copy(CASES / "flow_setup.rpt", root / corner / "setup.rpt")
        shutil.copy(CASES / "flow_hold.rpt", root / corner / "hold.rpt")
    return root


def test_known_setup_report_gives_its_least_slack():
    print("setup report with a max_delay group and a clk group, least slack -0.025 ns in the second")
    assert worst_slack(CASES / "flow_setup.rpt", "setup") == pytest.approx(-0.025, abs=1e-6)


def test_known_hold_report_gives_its_least_slack():
    print("hold report, least slack 0.155 ns on the first row")
    assert worst_slack(CASES / "flow_hold.rpt", "hold") == pytest.approx(0.155, abs=1e-6)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_of_two_found_in_both_orders(tmp_path, check):
    print(f"{check}: slacks of 0.30 and 1.20 ns, given in both orders")
    tight = ("tight_reg/D", 2.0, 1.7) if check == "setup" else ("tight_reg/D", 0.2, 0.5)
    loose = ("loose_reg/D", 2.0, 0.8) if check == "setup" else ("loose_reg/D", 0.2, 1.4)
    first = two_row_report(tmp_path / "first.rpt", check, [tight, loose])
    second = two_row_report(tmp_path / "second.rpt", check, [loose, tight])
    assert worst_slack(first, check) == pytest.approx(0.30, abs=1e-6)
    assert worst_slack(second, check) == pytest.approx(0.30, abs=1e-6)


def test_negative_slack_kept_with_its_sign(tmp_path):
    print("setup slack of -0.40 ns beside one of +0.40 ns")
    path = two_row_report(tmp_path / "setup.rpt", "setup", [("a/D", 2.0, 1.6), ("b/D", 2.0, 2.4)])
    assert worst_slack(path, "setup") == pytest.approx(-0.40, abs=1e-6)


def test_missing_timing_report_fails(tmp_path):
    print("timing report that was never written")
    with pytest.raises(ReportError, match="missing"):
        worst_slack(tmp_path / "setup.rpt", "setup")


def test_garbled_timing_report_fails():
    print("setup report cut off inside a row")
    with pytest.raises(ReportError, match="unread line"):
        worst_slack(CASES / "flow_setup_garbled.rpt", "setup")


def test_report_without_path_ends_fails(tmp_path):
    print("setup report in which OpenSTA found no paths")
    path = tmp_path / "setup.rpt"
    path.write_text("No paths found.\n")
    with pytest.raises(ReportError):
        worst_slack(path, "setup")
    path.write_text("")
    with pytest.raises(ReportError, match="no path ends"):
        worst_slack(path, "setup")


def test_hold_report_read_as_setup_fails():
    print("hold report given where the setup report belongs")
    with pytest.raises(ReportError, match="hold group"):
        worst_slack(CASES / "flow_hold.rpt", "setup")


def test_slack_that_disagrees_with_its_columns_fails(tmp_path):
    print("setup row whose slack has the wrong sign")
    path = tmp_path / "setup.rpt"
    text = (CASES / "flow_setup.rpt").read_text()
    path.write_text(text.replace("-0.0250 (VIOLATED)", "0.0250 (MET)"))
    with pytest.raises(ReportError, match="disagrees"):
        worst_slack(path, "setup")


def test_known_route_report_counts_its_violations():
    print("router report with two violations")
    assert route_violations(CASES / "flow_route_drc.rpt") == 2


def test_empty_route_report_is_clean(tmp_path):
    print("router report of a clean route, which the router leaves empty")
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert route_violations(path) == 0


def test_missing_route_report_fails(tmp_path):
    print("router report that was never written")
    with pytest.raises(ReportError, match="missing"):
        route_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_route_report_fails():
    print("router report with a line that is no part of a violation")
    with pytest.raises(ReportError, match="unread line"):
        route_violations(CASES / "flow_route_garbled.rpt")


def test_binary_route_report_fails(tmp_path):
    print("router report that is not text")
    path = tmp_path / "5_route_drc.rpt"
    path.write_bytes(b"\xff\xfe\x00violation")
    with pytest.raises(ReportError):
        route_violations(path)


def test_all_five_figures_printed(tmp_path, capsys):
    print("whole run folder with every report")
    capsys.readouterr()
    timing = timing_folder(tmp_path / "timing")
    status = main(["--timing", str(timing), "--route", str(CASES / "flow_route_drc.rpt")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert printed == [
        "setup_slack_slow_ns = -0.0250",
        "hold_slack_slow_ns = 0.1550",
        "setup_slack_fast_ns = -0.0250",
        "hold_slack_fast_ns = 0.1550",
        "route_violations = 2",
    ]


def test_corners_kept_apart(tmp_path):
    print("slow and fast corners with different hold slacks")
    timing = timing_folder(tmp_path / "timing")
    two_row_report(timing / "fast" / "hold.rpt", "hold", [("a/D", 0.1, 0.15), ("b/D", 0.1, 0.9)])
    values, errors = figures(timing, CASES / "flow_route_drc.rpt")
    assert errors == []
    assert values["hold_slack_slow_ns"] == pytest.approx(0.155, abs=1e-6)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.05, abs=1e-6)


def test_missing_corner_fails_the_run(tmp_path, capsys):
    print("run folder without the fast corner's hold report")
    capsys.readouterr()
    timing = timing_folder(tmp_path / "timing")
    (timing / "fast" / "hold.rpt").unlink()
    status = main(["--timing", str(timing), "--route", str(CASES / "flow_route_drc.rpt")])
    captured = capsys.readouterr()
    assert status == 1
    assert "hold_slack_fast_ns" not in captured.out
    assert "hold_slack_fast_ns" in captured.err
