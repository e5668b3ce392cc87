"""Figures of the LO sequencer's run through the stock OpenROAD flow, from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "lo_sequencer"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Slack beyond this means no timed path (OpenSTA reports 1e30 then)
UNTIMED_NS = 100.0

# The flow prints its own worst slack to 4 decimals and 6 significant digits
AGREEMENT_NS = 0.0011


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def sdc_commands(text):
    """Commands of an SDC file, continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    commands = []
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            commands.append(line.split())
    return commands


def parse_sdc(text):
    """Clock period in ns and the smallest early or late derate in percent."""
    periods, early, late = [], [], []
    for words in sdc_commands(text):
        if words[0] == "create_clock":
            if "-period" not in words[:-1]:
                raise FlowError("create_clock without a period")
            periods.append(number(words[words.index("-period") + 1], "clock period"))
        elif words[0] == "set_timing_derate":
            for flag, factors in (("-early", early), ("-late", late)):
                if flag in words:
                    position = words.index(flag)
                    if position + 1 >= len(words):
                        raise FlowError(f"set_timing_derate {flag} without a factor")
                    factors.append(number(words[position + 1], f"{flag} derate"))

    if len(periods) != 1:
        raise FlowError(f"expected one clock, found {len(periods)}")
    if periods[0] <= 0:
        raise FlowError(f"clock period {periods[0]} is not positive")
    if not early or not late:
        raise FlowError("no early and late derate in the constraints")

    derate_pct = min([100 * (1 - factor) for factor in early] + [100 * (factor - 1) for factor in late])
    return periods[0], round(derate_pct, 6)


def parse_corner_slack(text):
    """Worst setup and hold slack in ns at each library corner."""
    slack = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"unexpected line in the corner slack report: {line!r}")
        key = (words[0], words[1])
        if key in slack:
            raise FlowError(f"{words[0]} {words[1]} slack reported twice")
        value = number(words[2], f"{words[0]} {words[1]} slack")
        if abs(value) > UNTIMED_NS:
            raise FlowError(f"no timed path for {words[0]} {words[1]} ({value} ns)")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError("corner slack report has no " + ", ".join(missing))
    return slack


def check_against_flow(slack, metrics):
    """The flow's own worst slack over all corners must be the worst of ours."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"flow metrics have no {key}")
        flow_worst = number(str(metrics[key]), key)
        ours = min(slack[(corner, check)] for corner in CORNERS)
        if abs(flow_worst - ours) > AGREEMENT_NS:
            raise FlowError(f"{check} slack {ours} ns disagrees with the flow's {flow_worst} ns")


def route_violations(metrics, drc_report):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{key} is not a count: {count!r}")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type"))
    if listed > count:
        raise FlowError(f"DRC report lists {listed} violations against {count} in the metrics")
    return count


def read_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def figures(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / folder / tail for folder in ("results", "reports", "logs"))

    period_ns, derate_pct = parse_sdc((results / "6_final.sdc").read_text())
    slack = parse_corner_slack((reports / "6_corner_slack.rpt").read_text())
    check_against_flow(slack, read_json(logs / "6_report.json"))
    violations = route_violations(read_json(logs / "5_2_route.json"),
                                  (reports / "5_route_drc.rpt").read_text())

    values = {"period_ns": period_ns, "derate_pct": derate_pct}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    values["route_violations"] = violations
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, required=True, help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
