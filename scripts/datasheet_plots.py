#!/usr/bin/env python3
"""Datasheet plots from a whole signoff run.

    python3 scripts/datasheet_plots.py RUN_DIR OUT_DIR [MODEL_SWEEP]

RUN_DIR is a run's spec folder (build/signoff/flacap/spec after `signoff run`), which holds
values.csv and each bench's run folders. Writes transfer.png, settling.png, wakeup.png and
corners.png into OUT_DIR. MODEL_SWEEP, when given, is the model's linearity table (dC in fF and
as scripts/model_records.py writes it), drawn over the transistor points. Exits non-zero, writing
nothing more, when a file is missing or a line does not parse.
"""
import csv
import os
import sys

import plot_channel

FULL_SCALE_V = 0.36
IDEAL_V_PER_FF = 6e-3
CORNER_ORDER = ["tt", "slow", "fast", "slow_cap", "fast_cap"]


class BadInput(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise BadInput(f"missing: {path}")
    with open(path) as handle:
        return handle.read()


def wave(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput("waveform has fewer than two samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BadInput(f"line {number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BadInput(f"line {number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def sweep_points(text):
    """[(dC fF, held V)] from the model's linearity table (scripts/model_records.py): the rows of
    three numbers, dC in fF, held output in mV and deviation in % FS."""
    pairs = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            continue
        pairs.append((values[0], values[1] * 1e-3))
    if len(pairs) < 2:
        raise BadInput(f"the model sweep has {len(pairs)} points")
    return pairs


def spread(rows):
    """{row: [(corner, value)]} from values.csv rows, corners in the usual order."""
    table = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, ValueError):
            raise BadInput(f"unparsed values.csv row: {row}") from None
        table.setdefault(row["row"], []).append((row["where"], value))
    for name in table:
        table[name].sort(key=lambda item: CORNER_ORDER.index(item[0])
                         if item[0] in CORNER_ORDER else len(CORNER_ORDER))
    return table


def position(value, low, high):
    """Where a figure sits between its limits: 0 at the lower, 1 at the upper."""
    return (value - low) / (high - low)


def plot_transfer(run_dir, out, sweep_path):
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1.4]})
    top.plot([-60, 60], [-360, 360], "-", color="0.7", label="6 mV/fF")
    if sweep_path:
        pairs = sweep_points(read_text(sweep_path))
        print(f"transfer: model sweep, {len(pairs)} points")
        top.plot([p[0] for p in pairs], [p[1] * 1e3 for p in pairs], "-", color="C7", lw=0.8,
                 label="model, tt (every 10 fF)")
        bottom.plot([p[0] for p in pairs],
                    [(p[1] - IDEAL_V_PER_FF * p[0]) / FULL_SCALE_V * 100 for p in pairs],
                    "-", color="C7", lw=0.8)
    for index, corner in enumerate(["tt", "slow", "fast"]):
        try:
            pairs = plot_channel.points(read_text(os.path.join(run_dir, "channel", corner, "run.log")))
        except plot_channel.BadLog as error:
            raise BadInput(f"channel log at {corner}: {error}") from None
        print(f"transfer: {corner}, {len(pairs)} points")
        top.plot([p[0] for p in pairs], [p[1] for p in pairs], "o", color=f"C{index}",
                 label=f"{corner}, extracted core")
        bottom.plot([p[0] for p in pairs],
                    [(p[1] * 1e-3 - IDEAL_V_PER_FF * p[0]) / FULL_SCALE_V * 100 for p in pairs],
                    "o-", color=f"C{index}")
    top.set_ylabel("OUTP - OUTN (mV)")
    top.legend(fontsize=7, loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.axhline(0, color="0.6", lw=0.8)
    bottom.set_xlabel("dC = C_top - C_bottom (fF)")
    bottom.set_ylabel("error (% FS)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_settling(run_dir, out):
    import matplotlib.pyplot as plt
    columns = wave(read_text(os.path.join(run_dir, "channel", "tt", "channel_wave.txt")))
    time = columns["time"]
    window = [i for i, t in enumerate(time) if 55.5e-6 <= t <= 60.0e-6]
    if not window:
        raise BadInput("the waveform does not cover 55.5 to 60 us")
    print(f"settling: {len(window)} samples from 55.5 to 60 us")
    final_ca = columns["vca"][window[-1]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for name, label, color in (("vout", "OUTP - OUTN", "C0"), ("vca", "CAP - CAN", "C1")):
        top.plot([time[i] * 1e6 for i in window], [columns[name][i] * 1e3 for i in window],
                 color=color, label=label)
        final = columns[name][window[-1]]
        bottom.plot([time[i] * 1e6 for i in window],
                    [(columns[name][i] - final) * 1e3 for i in window], color=color)
    top.set_ylabel("mV")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_ylim(-2, 2)
    for edge in (-0.36, 0.36):
        bottom.axhline(edge, color="0.5", lw=0.8, ls="--")
    bottom.set_xlabel("time (us), first +60 fF sample after -60 fF, PEX near 56.4 us")
    bottom.set_ylabel("from final (mV)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return final_ca


def plot_wakeup(run_dir, out):
    import matplotlib.pyplot as plt
    columns = wave(read_text(os.path.join(run_dir, "wakeup", "tt", "wakeup_wave.txt")))
    time = columns["time"]
    print(f"wakeup: {len(time)} samples")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    top.plot([t * 1e6 for t in time], [v * 1e3 for v in columns["vout"]], color="C0")
    top.axvline(20, color="0.5", ls="--", lw=0.8)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.grid(True, alpha=0.3)
    current = [-i * 1e6 for i in columns["i(vvdd)"]]
    bottom.plot([t * 1e6 for t in time], current, color="C1", lw=0.6)
    bottom.axvline(20, color="0.5", ls="--", lw=0.8)
    bottom.set_ylim(0, 600)
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (us), PD released at 20 us")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_corners(run_dir, out):
    import matplotlib.pyplot as plt
    with open(os.path.join(run_dir, "values.csv")) as handle:
        table = spread(csv.DictReader(handle))
    shown = [("sensitivity", 5.82, 6.18), ("settling", 0, 3.0), ("wakeup", 0, 50.0),
             ("selftest_step", 228, 252), ("channel_corners", 0, 3.0), ("stability", 60, 120),
             ("stability_cm", 45, 135), ("memory", 0, 0.36)]
    fig, axis = plt.subplots(figsize=(6.0, 3.6))
    for index, (name, low, high) in enumerate(shown):
        if name not in table:
            raise BadInput(f"values.csv has no row {name}")
        for corner, value in table[name]:
            color = f"C{CORNER_ORDER.index(corner)}" if corner in CORNER_ORDER else "k"
            axis.plot(position(value, low, high), index, "o", color=color, ms=4)
    for corner in CORNER_ORDER:
        axis.plot([], [], "o", color=f"C{CORNER_ORDER.index(corner)}", label=corner, ms=4)
    axis.axvline(0, color="0.4", lw=0.8)
    axis.axvline(1, color="0.4", lw=0.8)
    axis.set_yticks(range(len(shown)))
    axis.set_yticklabels([f"{name} [{low:g}, {high:g}]" for name, low, high in shown], fontsize=7)
    axis.set_xlabel("position between the limits (0 = lower, 1 = upper)")
    axis.legend(fontsize=6, loc="lower right")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    run_dir, out_dir = argv[1], argv[2]
    sweep = argv[3] if len(argv) == 4 else None
    import matplotlib
    matplotlib.use("Agg")
    os.makedirs(out_dir, exist_ok=True)
    try:
        plot_transfer(run_dir, os.path.join(out_dir, "transfer.png"), sweep)
        plot_settling(run_dir, os.path.join(out_dir, "settling.png"))
        plot_wakeup(run_dir, os.path.join(out_dir, "wakeup.png"))
        plot_corners(run_dir, os.path.join(out_dir, "corners.png"))
    except BadInput as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote four plots to {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
