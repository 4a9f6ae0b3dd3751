#!/usr/bin/env python3
"""CPU report of a signoff run"""
import argparse
import collections
import os
import pathlib
import re
import sys

MARK = "cpu ticks (user system):"
TICKS = re.compile(r"^\s*(\d+)\s+(\d+)\s*$")


class BadLog(Exception):
    pass


def run_seconds(text, ticks_per_second):
    """CPU seconds that one run's log reports: the line after MARK holds user and system ticks."""
    lines = text.splitlines()
    marks = [k for k, line in enumerate(lines) if line.strip() == MARK]
    if len(marks) != 1:
        raise BadLog(f"{len(marks)} CPU reports, one expected")
    k = marks[0]
    match = TICKS.match(lines[k + 1]) if k + 1 < len(lines) else None
    if not match:
        raise BadLog("no user and system ticks after the CPU report line")
    return (int(match[1]) + int(match[2])) / ticks_per_second


def bench_of(log, root):
    """The bench a run belongs to: its log's folder less the corner or sample folder."""
    parts = log.relative_to(root).parts
    if len(parts) < 3:
        raise BadLog(f"{log}: not inside a bench folder")
    return "/".join(parts[:-2])


def collect(roots, ticks_per_second):
    """{bench: [seconds, runs]} over every run's log below the roots (run.log of a deck,
    command.log of a command bench), and the logs that failed."""
    totals = collections.defaultdict(lambda: [0.0, 0])
    failed = []
    for root in roots:
        root = pathlib.Path(root)
        if not root.is_dir():
            failed.append((str(root), "no such run folder"))
            continue
        for log in sorted([*root.rglob("run.log"), *root.rglob("command.log")]):
            text = log.read_text(errors="replace")

            # skip signoff's own summary of a planted fault's run, which holds no simulation
            if text.startswith("signoff "):
                continue
            try:
                seconds = run_seconds(text, ticks_per_second)
                bench = f"{root.name}/{bench_of(log, root)}"
            except BadLog as error:
                failed.append((str(log), str(error)))
                continue
            totals[bench][0] += seconds
            totals[bench][1] += 1
    return dict(totals), failed


def table(totals):
    """Lines of the report, the costliest bench first."""
    lines = [f"{'bench':48s} {'runs':>5s} {'CPU s':>9s}"]
    for bench, (seconds, runs) in sorted(totals.items(), key=lambda item: -item[1][0]):
        lines.append(f"{bench:48s} {runs:5d} {seconds:9.1f}")
    lines.append(f"{'benches in all':48s} {sum(r for _, r in totals.values()):5d} "
                 f"{sum(s for s, _ in totals.values()):9.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="signoff run folders, such as build/signoff/flacap")
    args = parser.parse_args(argv)

    # sum each bench's runs
    print(f"cpu report: reading {' '.join(args.roots)}", flush=True)
    totals, failed = collect(args.roots, os.sysconf("SC_CLK_TCK"))
    for line in table(totals):
        print(line)

    # fail on any run that did not report
    for where, why in failed:
        print(f"cpu report: {where}: {why}", file=sys.stderr)
    if failed or not totals:
        print(f"cpu report: {len(failed)} runs without a CPU figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
