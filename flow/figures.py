# Flow figures from the reports

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_violations(text):
    """Violations listed in the detailed router's final DRC report, which is empty when clean."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError("the DRC report has text but no violation in it")
    return count


def unrouted_nets(text):
    totals = re.findall(r"^unrouted nets (\d+)$", text, re.M)
    if len(totals) != 1:
        raise ReportError("the routing check has no single count of unrouted nets")
    count = int(totals[0])
    if count != len(re.findall(r"^unrouted: ", text, re.M)):
        raise ReportError("the routing check lists a different number of nets than it counts")
    return count


def antenna_violations(text):
    totals = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if len(totals) != 1:
        raise ReportError("the routing check has no single antenna count")
    return int(totals[0])


def sections(text):
    """The timing log's parts, keyed by their '== name' headers."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line)
    return found


def check_timing_log(text):
    """Fail on any warning or error, any constraint that check_setup questions, any slew,
    capacitance or fanout beyond its limit, and any driver without parasitics other than an open
    output."""
    bad = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise ReportError(f"the timer reported: {bad[0]}")
    parts = sections(text)
    for name in ("check_setup", "annotation", "open outputs", "electrical", "slack"):
        if name not in parts:
            raise ReportError(f"the timing log has no '{name}' part")
    if parts["check_setup"]:
        raise ReportError(f"check_setup: {parts['check_setup'][0]}")
    if parts["electrical"]:
        raise ReportError(f"electrical limits: {' '.join(parts['electrical'][:4])}")
    annotation = "\n".join(parts["annotation"])
    whole = re.search(r"^Found (\d+) unannotated drivers\.", annotation, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", annotation, re.M)
    if not whole or not partial:
        raise ReportError("the annotation report is unreadable")
    if int(partial[1]):
        raise ReportError(f"{partial[1]} drivers are partly without parasitics")
    missing = re.findall(r"^ (\S+)$", annotation, re.M)
    if len(missing) != int(whole[1]):
        raise ReportError("the annotation report lists a different number of drivers than it counts")
    stray = sorted(set(missing) - {line.strip() for line in parts["open outputs"]})
    if stray:
        raise ReportError(f"no parasitics on {stray[0]}")


def worst_slack(text, side):
    """Worst slack in ns, side 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"the timing log has no single worst {side} slack")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst {side} slack reads '{found[0]}'") from None
    if not math.isfinite(value):
        raise ReportError(f"worst {side} slack is {found[0]}: nothing was timed")
    return value


def metric(text, key):
    try:
        value = json.loads(text)[key]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"the metrics have no {key}") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise ReportError(f"{key} reads {value!r}")
    return float(value)


def figures(work):
    work = Path(work)
    reports = work / "reports/ihp-sg13g2/sequencer/base"
    logs = work / "logs/ihp-sg13g2/sequencer/base"

    # Routing
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    routes = read(work / "routes.log")
    unrouted = unrouted_nets(routes)
    antenna = antenna_violations(routes)
    print(f"flow: {drc} DRC violations, {antenna} antenna violations, {unrouted} unrouted nets")

    # Timing, worst over the corners
    setup, hold = [], []
    for corner in CORNERS:
        text = read(work / f"sta_{corner}.log")
        check_timing_log(text)
        setup.append(worst_slack(text, "max"))
        hold.append(worst_slack(text, "min"))
        print(f"flow: {corner} corner, setup slack {setup[-1]:.4f} ns, hold slack {hold[-1]:.4f} ns")

    # Area
    final = read(logs / "6_report.json")
    return {
        "route_violations": drc + antenna + unrouted,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "area_um2": metric(final, "finish__design__core__area"),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
