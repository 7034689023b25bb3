import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_slacks_keep_their_sign():
    setup, hold = flow_figures.corner_slacks(case("seq_flow_sta_known.txt"), "slow")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.2063)


def test_worst_path_is_found_in_either_order():
    known = flow_figures.corner_slacks(case("seq_flow_sta_known.txt"), "slow")
    reordered = flow_figures.corner_slacks(case("seq_flow_sta_reordered.txt"), "slow")
    assert reordered == known


def test_missing_hold_section_fails():
    with pytest.raises(flow_figures.ReportError, match="HOLD PATHS"):
        flow_figures.corner_slacks(case("seq_flow_sta_no_hold.txt"), "fast")


def test_path_cut_before_its_slack_fails():
    with pytest.raises(flow_figures.ReportError, match="3 paths but 2 slack lines"):
        flow_figures.corner_slacks(case("seq_flow_sta_cut.txt"), "slow")


def test_garbled_slack_fails():
    text = case("seq_flow_sta_known.txt")
    for garbled in ("INF", "nan", "-"):
        with pytest.raises(flow_figures.ReportError):
            flow_figures.corner_slacks(text.replace("4.7991   slack", f"{garbled}   slack"), "slow")


def test_slack_whose_sign_disagrees_with_its_verdict_fails():
    text = case("seq_flow_sta_known.txt").replace("-0.2500   slack (VIOLATED)", "0.2500   slack (VIOLATED)")
    with pytest.raises(flow_figures.ReportError, match="marked VIOLATED"):
        flow_figures.corner_slacks(text, "slow")


def test_clean_route_counts_zero():
    assert flow_figures.route_violations(case("seq_flow_route.log"), case("seq_flow_route_drc_empty.rpt")) == 0


def test_route_count_is_the_last_not_the_least():
    assert flow_figures.route_violations(case("seq_flow_route_rerun.log"), case("seq_flow_route_drc.rpt")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow_figures.ReportError, match="log ends with 0"):
        flow_figures.route_violations(case("seq_flow_route.log"), case("seq_flow_route_drc.rpt"))
    with pytest.raises(flow_figures.ReportError, match="log ends with 2"):
        flow_figures.route_violations(case("seq_flow_route_rerun.log"), case("seq_flow_route_drc_empty.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow_figures.ReportError, match="no violation count"):
        flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_violation_without_box_fails():
    with pytest.raises(flow_figures.ReportError, match="boxes"):
        flow_figures.route_violations(case("seq_flow_route_rerun.log"), case("seq_flow_route_drc_no_box.rpt"))


HOT = "sky130_fd_sc_hd__ss_100C_1v60.lib"
COLD = "sky130_fd_sc_hd__ss_n40C_1v60.lib"


def test_liberty_is_read_from_the_report():
    assert flow_figures.liberty(case("seq_flow_sta_slow_cold.txt")) == COLD


def test_report_without_one_liberty_fails():
    with pytest.raises(flow_figures.ReportError, match="0 Liberty files"):
        flow_figures.liberty(case("seq_flow_sta_known.txt"))
    text = case("seq_flow_sta_slow_hot.txt")
    doubled = text.splitlines()[0] + "\n" + text
    with pytest.raises(flow_figures.ReportError, match="2 Liberty files"):
        flow_figures.liberty(doubled)
    with pytest.raises(flow_figures.ReportError, match="not a Liberty file"):
        flow_figures.liberty(text.replace(".lib\n", ".lef\n", 1))


def test_worse_slow_library_is_kept_in_either_order():
    hot = case("seq_flow_sta_slow_hot.txt")
    cold = case("seq_flow_sta_slow_cold.txt")
    expected_setup = (pytest.approx(0.1548), COLD)
    expected_hold = (pytest.approx(0.4021), HOT)
    for texts in ([hot, cold], [cold, hot]):
        setup, hold, timed = flow_figures.slow_slacks(texts)
        assert setup == expected_setup
        assert hold == expected_hold
        assert len(timed) == 2


def test_slow_library_timed_twice_fails():
    hot = case("seq_flow_sta_slow_hot.txt")
    with pytest.raises(flow_figures.ReportError, match="timed twice"):
        flow_figures.slow_slacks([hot, hot])


def test_no_slow_report_fails():
    with pytest.raises(flow_figures.ReportError, match="no report"):
        flow_figures.slow_slacks([])


def test_slow_report_without_liberty_fails():
    with pytest.raises(flow_figures.ReportError, match="slow corner: the report names 0"):
        flow_figures.slow_slacks([case("seq_flow_sta_slow_hot.txt"), case("seq_flow_sta_known.txt")])


def test_garbled_slow_report_fails():
    cold = case("seq_flow_sta_slow_cold.txt").replace("0.1548   slack (MET)", "0.1548   slack")
    with pytest.raises(flow_figures.ReportError, match=f"slow corner {COLD} setup"):
        flow_figures.slow_slacks([case("seq_flow_sta_slow_hot.txt"), cold])


def run_main(capsys, slow, fast, route_log, route_report):
    arguments = []
    for name in slow:
        arguments += ["--slow", str(CASES / name)]
    code = flow_figures.main(arguments + [
        "--fast", str(CASES / fast),
        "--route-log", str(CASES / route_log), "--route-report", str(CASES / route_report),
    ])
    return code, capsys.readouterr()


SLOW = ["seq_flow_sta_slow_hot.txt", "seq_flow_sta_slow_cold.txt"]


def test_figures_as_printed(capsys):
    code, out = run_main(capsys, SLOW, "seq_flow_sta_reordered.txt",
                         "seq_flow_route.log", "seq_flow_route_drc_empty.rpt")
    assert code == 0
    assert out.out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 0.1548",
        "hold_slack_slow_ns = 0.4021",
        "setup_slack_fast_ns = -0.2500",
        "hold_slack_fast_ns = 0.2063",
        f"note: {HOT} gives setup slack 0.3314 ns and hold slack 0.4021 ns",
        f"note: {COLD} gives setup slack 0.1548 ns and hold slack 0.5474 ns",
        f"note: setup_slack_slow_ns comes from {COLD}",
        f"note: hold_slack_slow_ns comes from {HOT}",
    ]


def test_notes_hold_no_figure(capsys):
    code, out = run_main(capsys, SLOW, "seq_flow_sta_reordered.txt",
                         "seq_flow_route.log", "seq_flow_route_drc_empty.rpt")
    assert code == 0
    notes = [line for line in out.out.splitlines() if line.startswith("note:")]
    assert len(notes) == 4
    assert not any(" = " in line for line in notes)


def test_bad_corner_prints_no_figure(capsys):
    code, out = run_main(capsys, SLOW, "seq_flow_sta_no_hold.txt",
                         "seq_flow_route.log", "seq_flow_route_drc_empty.rpt")
    assert code == 1
    assert out.out == ""
    assert "fast corner" in out.err


@pytest.mark.parametrize("second, message", [("seq_flow_sta_no_hold.txt", "slow corner"),
                                             ("no_such_report.txt", "no such report")])
def test_one_bad_slow_library_prints_no_figure(capsys, second, message):
    code, out = run_main(capsys, ["seq_flow_sta_slow_hot.txt", second],
                         "seq_flow_sta_known.txt", "seq_flow_route.log", "seq_flow_route_drc_empty.rpt")
    assert code == 1
    assert out.out == ""
    assert message in out.err


def test_missing_report_prints_no_figure(capsys):
    code, out = run_main(capsys, SLOW, "seq_flow_sta_known.txt",
                         "seq_flow_route.log", "no_such_report.rpt")
    assert code == 1
    assert out.out == ""
    assert "no such report" in out.err

