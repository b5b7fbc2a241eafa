import shutil
from pathlib import Path

import pytest

from ebenrow.logic_reports import (ReportError, antenna_violations, drc_markers, flow_figures, main, metric_slacks,
                                   sequencer_figures, worst_slacks)

CASES = Path(__file__).parent / "cases" / "sequencer"
FLOW_BASE = ("sky130hd", "sram_wake_seq", "base")
FLOW_FILES = {
    "6_finish.rpt": ("reports", "6_finish.rpt"),
    "5_route_drc.rpt": ("reports", "5_route_drc.rpt"),
    "6_report.json": ("logs", "6_report.json"),
    "6_report_log.txt": ("logs", "6_report.log"),
    "5_2_route_log.txt": ("logs", "5_2_route.log"),
    "6_final.sdc": ("results", "6_final.sdc"),
}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def flow_work(tmp_path):
    for source, (folder, name) in FLOW_FILES.items():
        target = tmp_path.joinpath(folder, *FLOW_BASE, name)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target)
    return tmp_path


def flow_file(work, name):
    folder, file_name = FLOW_FILES[name]
    return work.joinpath(folder, *FLOW_BASE, file_name)


# SEQUENCER TESTBENCHES
def test_failures_add_the_reset_test_and_unknowns_stay_apart():
    figures = sequencer_figures(case("bench_output.txt"), case("reset_output.txt"))
    assert figures == {"failures": 9, "unknown_outputs": 4}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("BENCH failures = 7\n", ""),
    lambda text: text.replace("BENCH failures = 7", "BENCH failures = seven"),
    lambda text: text.replace("BENCH failures = 7", "BENCH failures = nan"),
    lambda text: text.replace("BENCH failures = 7", "BENCH failures = -7"),
    lambda text: text + "BENCH failures = 0\n",
    lambda text: text.replace("BENCH checks = 55536", "BENCH checks = 0"),
    lambda text: "",
])
def test_a_bad_bench_log_fails(edit):
    with pytest.raises(ReportError):
        sequencer_figures(edit(case("bench_output.txt")), case("reset_output.txt"))


def test_a_reset_log_without_its_unknown_count_fails():
    with pytest.raises(ReportError):
        sequencer_figures(case("bench_output.txt"), case("reset_output.txt").replace("RESET unknown_outputs = 4\n", ""))


# FLOW REPORTS
def test_worst_slacks_take_the_worst_corner():
    assert worst_slacks(case("6_finish.rpt")) == pytest.approx((3.21, 0.12))


@pytest.mark.parametrize("slow, fast", [("0.45", "0.12"), ("0.12", "0.45")])
def test_worst_hold_is_taken_in_either_order(slow, fast):
    text = case("6_finish.rpt").replace("0.45   slack", "SLOW   slack").replace("0.12   slack", "FAST   slack")
    text = text.replace("SLOW", slow).replace("FAST", fast)
    assert worst_slacks(text)[1] == pytest.approx(0.12)


def test_a_violated_setup_keeps_its_sign():
    text = case("6_finish.rpt").replace("3.21   slack (MET)", "-0.25   slack (VIOLATED)")
    assert worst_slacks(text)[0] == pytest.approx(-0.25)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("3.21   slack (MET)", "nan   slack (MET)"),
    lambda text: text.replace("3.21   slack (MET)", "3,21   slack (MET)"),
    lambda text: text.replace("worst slack max 3.21\n", ""),
    lambda text: text.replace("Path Type: min", "Path Type: max"),
    lambda text: text.replace("Corner: fast\n", ""),
])
def test_a_bad_final_report_fails(edit):
    with pytest.raises(ReportError):
        worst_slacks(edit(case("6_finish.rpt")))


def test_metrics_give_both_slacks():
    assert metric_slacks(case("6_report.json")) == pytest.approx((3.2143, 0.1187))


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 3.2}', '{"finish__timing__setup__ws": 3.2, "finish__timing__hold__ws": NaN}', "{"])
def test_bad_metrics_fail(text):
    with pytest.raises(ReportError):
        metric_slacks(text)


def test_violations_count_markers_and_the_last_antenna_check():
    assert drc_markers(case("5_route_drc.rpt")) == 2
    assert drc_markers("") == 0
    assert antenna_violations(case("5_2_route_log.txt")) == 4
    with pytest.raises(ReportError):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_flow_figures_from_a_work_folder(flow_work):
    figures = flow_figures(flow_work)
    assert figures["setup_slack_ns"] == pytest.approx(3.21)
    assert figures["hold_slack_ns"] == pytest.approx(0.1187)
    assert figures["violations"] == 2 + 4 + 1


@pytest.mark.parametrize("name, edit", [
    ("6_report_log.txt", lambda text: text.replace("-corner fast", "-corner typical")),
    ("6_final.sdc", lambda text: text.replace("-late 1.0500", "-late 1.0000")),
    ("6_final.sdc", lambda text: text.replace("set_timing_derate -early 0.9500\n", "")),
    ("6_finish.rpt", lambda text: text.replace("max cap violation count 0\n", "")),
])
def test_a_flow_without_its_corners_derate_or_counts_fails(flow_work, name, edit):
    path = flow_file(flow_work, name)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ReportError):
        flow_figures(flow_work)


@pytest.mark.parametrize("name", list(FLOW_FILES))
def test_a_missing_flow_report_fails(flow_work, name):
    flow_file(flow_work, name).unlink()
    with pytest.raises(ReportError):
        flow_figures(flow_work)


def test_command_line_prints_figures_and_exits_non_zero_on_a_bad_log(flow_work, tmp_path, capsys):
    assert main(["flow", str(flow_work)]) == 0
    assert "violations = 7" in capsys.readouterr().out
    assert main(["sequencer", str(CASES / "bench_output.txt"), str(tmp_path / "absent.txt")]) == 1
