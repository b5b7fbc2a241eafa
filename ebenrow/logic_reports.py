import argparse
import json
import math
import re
import sys
from pathlib import Path

FLOW_CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
BENCH_NAMES = ("checks", "flags", "expected_flags", "failures")
RESET_NAMES = ("samples", "wrong_outputs", "unknown_outputs")
DRIVE_LIMITS = ("max slew", "max fanout", "max cap")
SHOWN_FAILURES = 20

COUNT_LINE = re.compile(r"^(\w+) (\w+) = (\d+)$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# SEQUENCER TESTBENCHES

def read_counts(text, prefix, names):
    """Counts printed by a testbench as 'PREFIX name = N', each exactly once."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) != prefix:
            raise ReportError(f"unparsed line: {line!r}")
        name, value = match.group(2), int(match.group(3))
        if name in counts:
            raise ReportError(f"{prefix} {name} printed twice")
        counts[name] = value
    missing = [name for name in names if name not in counts]
    if missing:
        raise ReportError(f"no line {prefix} {', '.join(missing)}: the testbench did not finish")
    return counts


def sequencer_figures(bench_text, reset_text):
    bench = read_counts(bench_text, "BENCH", BENCH_NAMES)
    reset = read_counts(reset_text, "RESET", RESET_NAMES)
    if bench["checks"] == 0 or reset["samples"] == 0:
        raise ReportError("a testbench checked nothing")
    return {"failures": bench["failures"] + reset["wrong_outputs"], "unknown_outputs": reset["unknown_outputs"]}


# FLOW REPORTS

def path_slacks(text):
    """(path type, corner, slack) of every path in an OpenSTA report_checks listing."""
    paths = []
    path_type = corner = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Path Type:"):
            path_type = stripped.split(":", 1)[1].strip()
        elif stripped.startswith("Corner:"):
            corner = stripped.split(":", 1)[1].strip()
        elif "slack (" in stripped:
            match = SLACK_LINE.match(line)
            if not match or path_type is None or corner is None:
                raise ReportError(f"unparsed slack line: {line!r}")
            paths.append((path_type, corner, _number(match.group(1), "slack")))
            path_type = corner = None
    return paths


def worst_slacks(text):
    paths = path_slacks(text)
    setup = [slack for path_type, _, slack in paths if path_type == "max"]
    hold = [slack for path_type, _, slack in paths if path_type == "min"]
    if not setup or not hold:
        raise ReportError("the final report lists no setup path or no hold path")

    # report_worst_slack covers every path, the listing only the worst of each group
    found = re.findall(r"^worst slack max (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("the final report has no single 'worst slack max' line")
    setup.append(_number(found[0], "worst slack max"))
    return min(setup), min(hold)


def metric_slacks(text):
    """Worst setup and hold slack in the flow's final metrics, which keep more digits than the report."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics are not JSON: {error}") from None
    slacks = []
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise ReportError(f"the final metrics have no {key}")
        slacks.append(_number(str(metrics[key]), key))
    return tuple(slacks)


def drive_violations(text):
    total = 0
    for limit in DRIVE_LIMITS:
        found = re.findall(rf"^{limit} violation count (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"the final report has no single '{limit} violation count' line")
        total += int(_number(found[0], f"{limit} violation count"))
    return total


def drc_markers(text):
    """Markers in a detailed_route DRC report; an empty report has none."""
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))


def antenna_violations(text):
    """Net and pin violations of the last antenna check in the routing log."""
    total = 0
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"\[INFO {code}\] Found (\S+) {kind} violations\.", text)
        if not found:
            raise ReportError(f"the routing log has no antenna check ({code})")
        total += int(_number(found[-1], f"{kind} antenna violations"))
    return total


def corners_read(text):
    return set(re.findall(r"read_liberty -corner (\S+) ", text))


def derates(text):
    found = dict(re.findall(r"^set_timing_derate -(early|late) (\S+)$", text, re.MULTILINE))
    return {kind: _number(value, f"{kind} derate") for kind, value in found.items()}


def flow_figures(work):
    base = ("sky130hd", "sram_wake_seq", "base")
    reports = Path(work, "reports", *base)
    logs = Path(work, "logs", *base)
    results = Path(work, "results", *base)

    missing = set(FLOW_CORNERS) - corners_read(_read(logs / "6_report.log"))
    if missing:
        raise ReportError(f"the final timing did not read the corner(s) {', '.join(sorted(missing))}")
    applied = derates(_read(results / "6_final.sdc"))
    for kind, value in DERATE.items():
        if kind not in applied or abs(applied[kind] - value) > 1e-6:
            raise ReportError(f"the final constraints do not derate {kind} paths by {value}")

    finish = _read(reports / "6_finish.rpt")
    setup, hold = worst_slacks(finish)
    metric_setup, metric_hold = metric_slacks(_read(logs / "6_report.json"))
    violations = (drc_markers(_read(reports / "5_route_drc.rpt")) + antenna_violations(_read(logs / "5_2_route.log"))
                  + drive_violations(finish))
    return {"setup_slack_ns": min(setup, metric_setup), "hold_slack_ns": min(hold, metric_hold), "violations": violations}


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebenrow.logic_reports",
                                     description="Figures of the sequencer's testbenches and of its flow.")
    commands = parser.add_subparsers(dest="command", required=True)
    sequencer = commands.add_parser("sequencer", help="testbench logs")
    sequencer.add_argument("bench_log")
    sequencer.add_argument("reset_log")
    flow = commands.add_parser("flow", help="WORK_HOME of a finished flow")
    flow.add_argument("work")
    options = parser.parse_args(arguments)

    try:
        if options.command == "sequencer":
            bench_text = _read(options.bench_log)
            figures = sequencer_figures(bench_text, _read(options.reset_log))
            if figures["failures"]:
                failed = [line for line in bench_text.splitlines() if line.startswith("FAIL")]
                print("\n".join(failed[:SHOWN_FAILURES]), file=sys.stderr)
            print(f"failures = {figures['failures']}")
            print(f"unknown_outputs = {figures['unknown_outputs']}")
        else:
            figures = flow_figures(options.work)
            print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
            print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
            print(f"violations = {figures['violations']}")
    except ReportError as error:
        print(f"ebenrow.logic_reports: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
