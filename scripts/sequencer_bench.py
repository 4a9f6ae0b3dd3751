#!/usr/bin/env python3
"""Sequencer bench: the model testbench and the reset test in Icarus."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer.sv", "model/flacap.sv"]
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def read_count(log, pattern, what):
    """The count in the testbench's one summary line; a missing, repeated or empty summary raises."""
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines for {what} in the log, expected exactly one")
    count, total = (int(number) for number in found[0])
    if total == 0:
        raise BenchError(f"the summary for {what} counts nothing")
    if count > total:
        raise BenchError(f"the summary for {what} counts {count} of {total}")
    return count


def read_failures(log):
    return read_count(log, r"^sequencer_tb: (\d+) failures in (\d+) checks$", "failures")


def read_unknown_outputs(log):
    return read_count(log, r"^sequencer_reset_tb: (\d+) unknown outputs in (\d+) samples$",
                      "unknown outputs")


def read_missed_runs(log):
    return read_count(log, r"^sequencer_reset_tb: (\d+) runs missed of (\d+)$", "missed runs")


def run(command, log_path):
    print("running", " ".join(str(part) for part in command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from None
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log_path}: "
                         + " | ".join(tail))
    return done.stdout


def simulate(folder, testbench):
    binary = folder / f"{testbench}.vvp"
    sources = [ROOT / source for source in SOURCES] + [ROOT / "tb" / f"{testbench}.sv"]
    run(["iverilog", "-g2012", "-s", testbench, "-o", str(binary)] + [str(s) for s in sources],
        folder / f"{testbench}.compile.log")
    log = run(["vvp", "-n", str(binary)], folder / f"{testbench}.log")

    # Show the testbench's misses in this log too
    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print("  " + line)
    return log


def report_cpu():
    """Print this run's CPU time with its children's, in clock ticks, for the CI summary."""
    times = os.times()
    ticks = os.sysconf("SC_CLK_TCK")
    print("cpu ticks (user system):")
    print(f"{round((times.user + times.children_user) * ticks)} {round((times.system + times.children_system) * ticks)}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        checks_failed = read_failures(simulate(folder, "sequencer_tb"))
        reset_log = simulate(folder, "sequencer_reset_tb")
        runs_missed = read_missed_runs(reset_log)
        unknown_outputs = read_unknown_outputs(reset_log)
    except BenchError as error:
        print(f"sequencer bench stopped: {error}", file=sys.stderr)
        return 1

    # count a run that the reset test expected and missed as a failure of the bench
    print(f"model_bench_failures = {checks_failed}")
    print(f"reset_runs_missed = {runs_missed}")
    print(f"failures = {checks_failed + runs_missed}")
    print(f"unknown_outputs = {unknown_outputs}")
    report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
