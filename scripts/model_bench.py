#!/usr/bin/env python3
"""Model bench: the channel model's parameters from block runs at one corner, and the model
against a short transistor run of the whole channel at the same corner.

signoff runs it once a corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VREF set. It prints its figures as 'name = number'
and exits non-zero when a simulation, a measure or the model run fails.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
FULL_SCALE_V = 0.36
SWEEP_POINTS = 121
SWEEP_SPAN_FF = 60.0
NOISE_SAMPLES = 2000
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+spice/(\w+)\.spice\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def log(message):
    print(f"model bench: {message}", flush=True)


# ---- reading logs

def series(text, name):
    """Every value printed as 'name = number', in order."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] != name:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"not a finite number: {line.strip()!r}")
        values.append(value)
    return values


def figure(text, name):
    """The one value printed as 'name = number'."""
    values = series(text, name)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} values printed, one expected")
    return values[0]


def pairs(text, x_name, y_name):
    """[(x, y)] from alternating 'x_name = ' and 'y_name = ' lines, in order."""
    result = []
    pending = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in (x_name, y_name):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"not a number: {line.strip()!r}") from None
        if match[1] == x_name:
            if pending is not None:
                raise BenchError(f"two {x_name} lines in a row")
            pending = value
        else:
            if pending is None:
                raise BenchError(f"{y_name} with no {x_name} before it")
            result.append((pending, value))
            pending = None
    if pending is not None:
        raise BenchError(f"the last {x_name} has no {y_name}")
    return result


# ---- fits

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if rows[pivot][col] == 0.0:
            raise BenchError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            for c in range(col, size + 1):
                rows[r][c] -= factor * rows[col][c]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def best_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise BenchError(f"{len(xs)} points: at least two are needed")
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    sxx = sum((x - x_mean) ** 2 for x in xs)
    if sxx == 0.0:
        raise BenchError("all points at one dC")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sxx
    return slope, y_mean - slope * x_mean


def nonlinearity_pct_fs(xs, ys):
    """Largest deviation from the best straight line, % of full scale."""
    slope, intercept = best_line(xs, ys)
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys))
    return worst / FULL_SCALE_V * 100.0


def gain_against_swing(outputs, inputs):
    """Fit the OTA's gain A(v) = A0 / (1 + K1 v + K2 v^2 + K3 v^3 + K4 v^4) to a DC sweep in its loop.

    The input change that holds the output v away from its zero point is v/A(v), so the fit is
    linear in 1/A0 and K1/A0 to K4/A0. Returns A0, [K1, K2, K3, K4] and the fit's worst residual
    in % of the largest input change.
    """
    if len(outputs) < 9 or len(outputs) != len(inputs):
        raise BenchError(f"gain sweep: {len(outputs)} outputs and {len(inputs)} inputs")
    zero = min(range(len(outputs)), key=lambda k: abs(outputs[k]))
    swing = [v - outputs[zero] for v in outputs]
    error = [v - inputs[zero] for v in inputs]
    basis = [[v ** (power + 1) for power in range(5)] for v in swing]
    normal = [[sum(b[i] * b[j] for b in basis) for j in range(5)] for i in range(5)]
    right = [sum(b[i] * e for b, e in zip(basis, error)) for i in range(5)]
    coefficients = solve(normal, right)
    if coefficients[0] <= 0.0:
        raise BenchError(f"gain sweep: no negative feedback (1/A0 = {coefficients[0]:.3g})")
    largest = max(abs(e) for e in error)
    if largest == 0.0:
        raise BenchError("gain sweep: the input never moved")
    residual = max(abs(e - sum(c * x for c, x in zip(coefficients, b))) for b, e in zip(basis, error))
    return 1.0 / coefficients[0], [c / coefficients[0] for c in coefficients[1:]], residual / largest * 100.0


# ---- ngspice

def spiceinit(workdir):
    """ngspice's start-up file in the run folder: one thread, the kit's OSDI models."""
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{pdk / 'libs.ref' / 'sg13g2_stdcell' / 'spice'}' )")
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck_text, header, netlist, cells):
    """The deck with signoff's header and netlist after its title line.

    A top-level '.include spice/CELL.spice' of a cell that the netlist holds is dropped, as signoff
    drops a deck's own copy of its cells, so that the netlist's view (the extracted core) is
    simulated.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck must begin with its title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match[1].lower() in cells:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def netlist_cells(netlist):
    text = pathlib.Path(netlist).read_text()
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def start_deck(name, deck, workdir, header, netlist, cells):
    run = workdir / f"{name}.sp"
    run.write_text(compose(deck.read_text(), header, netlist, cells))
    log(f"{name}: ngspice {run.name}")
    out = open(workdir / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", run.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)


def finish_deck(name, process, workdir):
    code = process.wait()
    text = (workdir / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {code}; " + ("; ".join(errors[:3]) or "see its log"))
    log(f"{name}: done")
    return text


# ---- the model

# Where each parameter comes from, for the parameter file's header
SOURCES = [
    ("signoff's corner", ["VREF_V"]),
    ("the channel run's bench sensor (benches/sensor.inc)", ["C0_FF", "CP_FF"]),
    ("caps deck (benches/model/caps.sp), extracted core per side and S&H",
     ["CF_FF", "CF_DIFF_FF", "CCC_FF", "CCC_DIFF_FF", "CT_FF", "CT_DIFF_FF", "CREST_FF", "CREST_DIFF_FF",
      "SH_CS_FF", "SH_CFB_FF", "SH_CIN_FF"]),
    ("gain deck (benches/model/gain.sp), each OTA in its own loop",
     ["CA_GAIN", "CA_GAIN_K1", "CA_GAIN_K2", "CA_GAIN_K3", "CA_GAIN_K4",
      "SH_GAIN", "SH_GAIN_K1", "SH_GAIN_K2", "SH_GAIN_K3", "SH_GAIN_K4"]),
    ("settling deck (benches/model/settling.sp), CA and S&H timed by clkgen and drv",
     ["TAU_NS", "PEX_DELAY_NS", "WAKE_PERIODS"]),
    ("startup deck (benches/model/startup.sp)", ["BIAS_STARTUP_US"]),
    ("noise deck (benches/noise.sp), the autozero term scaled by the caps deck's (Cs + Cfb + Cin)/Cfb",
     ["NOISE_CA_MV", "NOISE_SH_AUTOZERO_MV", "NOISE_SH_SWITCH_MV", "NOISE_SH_P2_MV", "NOISE_SH_HOLD_MV"]),
]
SENSOR = re.compile(r"^\s*\.subckt\s+bench_sensor\b.*\bcp=(\S+)\s+c0=(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12}


def bench_sensor(path=ROOT / "benches" / "sensor.inc"):
    """The channel run's sensor: rest capacitance C0 and parasitic Cp per half, in fF."""
    match = SENSOR.search(pathlib.Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no bench_sensor line with cp= and c0=")
    values = []
    for text in match.groups():
        number = re.fullmatch(r"([0-9.]+)([fp])", text.lower())
        if not number:
            raise BenchError(f"{path}: unreadable capacitance {text!r}")
        values.append(float(number[1]) * SCALE[number[2]] * 1e15)
    return {"C0_FF": values[1], "CP_FF": values[0]}


def params_text(params, corner):
    lines = [f"// Generated by scripts/model_bench.py from the runs at corner {corner}; not edited."]
    for source, names in SOURCES:
        given = [name for name in names if name in params]
        if given:
            lines.append(f"// {source}: {' '.join(given)}")
    items = list(params.items())
    for k, (name, value) in enumerate(items):
        comma = "," if k < len(items) - 1 else ""
        literal = str(int(value)) if isinstance(value, int) else f"{value:.9e}"
        lines.append(f".{name}({literal}){comma}")
    return "\n".join(lines) + "\n"


def run_model(workdir, args, noise_on):
    """Compile the model and its testbench against workdir/model_params.svh and run it."""
    workdir = pathlib.Path(workdir).resolve()
    image = workdir / ("model_noise.vvp" if noise_on else "model_sweep.vvp")
    sources = [ROOT / "model" / "flacap.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "flacap_tb.sv"]
    compile_cmd = ["iverilog", "-g2012", "-I", str(workdir), "-s", "flacap_tb",
                   f"-Pflacap_tb.NOISE_ON={1 if noise_on else 0}", "-o", str(image)] + [str(s) for s in sources]
    try:
        done = subprocess.run(compile_cmd, capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"iverilog could not start: {problem}") from None
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True, cwd=workdir)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"vvp {' '.join(args)}: exit {done.returncode} {done.stderr.strip()[:400]}")
    return done.stdout


def positive(name, value):
    if not value > 0.0:
        raise BenchError(f"{name} = {value}: not positive")
    return value


def parameters(logs, vref, sensor):
    """The model's parameters from the block runs' logs."""
    params = {"VREF_V": vref, "C0_FF": sensor["C0_FF"], "CP_FF": sensor["CP_FF"]}

    # capacitances per side: each side's rest is its node total less Cf, Ccc and Ct
    caps = logs["caps"]
    for name in ("cf", "ccc", "ct"):
        plus = positive(f"{name}_p_ff", figure(caps, f"{name}_p_ff"))
        minus = positive(f"{name}_n_ff", figure(caps, f"{name}_n_ff"))
        params[f"{name.upper()}_FF"] = (plus + minus) / 2
        params[f"{name.upper()}_DIFF_FF"] = plus - minus
    rest = {}
    for side in ("p", "n"):
        node = figure(caps, f"node_{side}_ff")
        rest[side] = node - sum(figure(caps, f"{name}_{side}_ff") for name in ("cf", "ccc", "ct"))
        positive(f"rest of sense node {side.upper()}", rest[side])
    params["CREST_FF"] = (rest["p"] + rest["n"]) / 2
    params["CREST_DIFF_FF"] = rest["p"] - rest["n"]
    cs, cfb = positive("cs_ff", figure(caps, "cs_ff")), positive("cfb_ff", figure(caps, "cfb_ff"))
    sh_cin = positive("sh_cin_ff", figure(caps, "sh_cin_ff"))

    # gains against swing
    gain = logs["gain"]
    ca_gain = gain_against_swing(series(gain, "ca_out_v"), series(gain, "ca_in_v"))
    sh_gain = gain_against_swing(series(gain, "sh_out_v"), series(gain, "sh_in_v"))
    params["CA_GAIN"] = ca_gain[0]
    for k in range(4):
        params[f"CA_GAIN_K{k + 1}"] = ca_gain[1][k]
    params.update(SH_CS_FF=cs, SH_CFB_FF=cfb, SH_CIN_FF=sh_cin, SH_GAIN=sh_gain[0])
    for k in range(4):
        params[f"SH_GAIN_K{k + 1}"] = sh_gain[1][k]

    # timing of one transfer and the wake count
    settling = logs["settling"]
    params["TAU_NS"] = positive("tau_ns", figure(settling, "tau_ns"))
    params["PEX_DELAY_NS"] = positive("pex_delay_ns", figure(settling, "pex_delay_ns"))
    params["BIAS_STARTUP_US"] = max(figure(logs["startup"], "bias_startup_us"), 0.0)
    wake = figure(settling, "wake_periods")
    if wake != round(wake) or wake < 1:
        raise BenchError(f"wake_periods = {wake}: not a count of one or more")
    params["WAKE_PERIODS"] = int(wake)

    # noise terms; the S&H autozero noise reaches the output through (Cs + Cfb + Cin)/Cfb
    noise = logs["noise"]
    params["NOISE_CA_MV"] = figure(noise, "noise_ca_mv")
    params["NOISE_SH_AUTOZERO_MV"] = figure(noise, "noise_sh_rs_ground_mv") * (cs + cfb + sh_cin) / cfb
    for name in ("SWITCH", "P2", "HOLD"):
        params[f"NOISE_SH_{name}_MV"] = figure(noise, f"noise_sh_{name.lower()}_mv")

    return params, {
        "cf_ff": params["CF_FF"],
        "ccc_imbalance_ff": params["CCC_DIFF_FF"],
        "ca_gain_db": 20 * math.log10(ca_gain[0]),
        "ca_gain_fit_residual_pct": ca_gain[2],
        "sh_cs_cfb": cs / cfb,
        "sh_gain_db": 20 * math.log10(sh_gain[0]),
        "sh_gain_fit_residual_pct": sh_gain[2],
        "tau_ns": params["TAU_NS"],
        "pex_delay_ns": params["PEX_DELAY_NS"],
        "wake_periods": params["WAKE_PERIODS"],
    }


def transistor_points(text):
    """The channel run's held samples at -60 and +60 fF."""
    points = pairs(text, "point_dc_ff", "point_held_v")
    if [p[0] for p in points] != [-60.0, 60.0]:
        raise BenchError(f"channel: points at {[p[0] for p in points]}, not -60 and 60 fF")
    return points


def chord(points, low, high):
    """Slope between the points at dC = low and dC = high."""
    found = dict(points)
    if low not in found or high not in found:
        raise BenchError(f"no points at {low:g} and {high:g} fF")
    return (found[high] - found[low]) / (high - low)


def evaluate(logs, workdir, corner, vref, sensor):
    """The model's parameters from the deck logs, the model runs, and the bench's figures."""
    workdir = pathlib.Path(workdir)
    params, results = parameters(logs, vref, sensor)
    points = transistor_points(logs["channel"])
    transistor_slope = chord(points, -60.0, 60.0)
    (workdir / "model_params.svh").write_text(params_text(params, corner))
    log(f"parameters written to {workdir / 'model_params.svh'}")

    # sweep the model without noise, then a short record with it
    log(f"model: {SWEEP_POINTS}-point sweep over +/-{SWEEP_SPAN_FF:g} fF")
    sweep = pairs(run_model(workdir, [f"+points={SWEEP_POINTS}", f"+span_ff={SWEEP_SPAN_FF:g}"], False),
                  "point_dc_ff", "point_held_v")
    if len(sweep) != SWEEP_POINTS:
        raise BenchError(f"model sweep: {len(sweep)} points, {SWEEP_POINTS} expected")
    xs, ys = [p[0] for p in sweep], [p[1] for p in sweep]
    model_slope, _ = best_line(xs, ys)
    model_chord = chord(sweep, -SWEEP_SPAN_FF, SWEEP_SPAN_FF)
    log(f"model: {NOISE_SAMPLES}-sample record at dC = 0")
    record = series(run_model(workdir, [f"+samples={NOISE_SAMPLES}"], True), "sample_v")
    if len(record) != NOISE_SAMPLES:
        raise BenchError(f"model record: {len(record)} samples, {NOISE_SAMPLES} expected")
    mean = sum(record) / len(record)
    noise_rms = math.sqrt(sum((v - mean) ** 2 for v in record) / (len(record) - 1))

    # hold the model's chord through the channel run's two points to that run
    results.update({
        "transistor_sensitivity_mv_ff": transistor_slope * 1000,
        "model_offset_mv": dict(sweep)[0.0] * 1000,
        "model_noise_mv_rms": noise_rms * 1000,
        "sensitivity_mv_ff": model_slope * 1000,
        "sensitivity_error_pct": (model_chord - transistor_slope) / transistor_slope * 100,
        "nonlinearity_pct_fs": nonlinearity_pct_fs(xs, ys),
    })
    return results


def report_cpu():
    """Print this run's CPU time with its children's, in clock ticks, for the CI summary."""
    times = os.times()
    ticks = os.sysconf("SC_CLK_TCK")
    print("cpu ticks (user system):")
    print(f"{round((times.user + times.children_user) * ticks)} {round((times.system + times.children_system) * ticks)}")


def main():
    try:
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vref = float(os.environ["SIGNOFF_VREF"])
        os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as problem:
        print(f"model bench: signoff's environment is incomplete ({problem})", file=sys.stderr)
        return 2

    try:
        spiceinit(workdir)
        cells = netlist_cells(netlist)
        if "ca_core" not in cells:
            raise BenchError("the netlist holds no ca_core")
        env = dict(header=header, netlist=netlist, cells=cells)

        # run the channel beside the short block decks, which go one after another
        channel = start_deck("channel", DECKS / "channel.sp", workdir, **env)
        logs = {}
        try:
            for name, deck in (("caps", DECKS / "caps.sp"), ("gain", DECKS / "gain.sp"),
                               ("startup", DECKS / "startup.sp"), ("settling", DECKS / "settling.sp"),
                               ("noise", ROOT / "benches" / "noise.sp")):
                logs[name] = finish_deck(name, start_deck(name, deck, workdir, **env), workdir)
        except BaseException:
            channel.kill()
            channel.wait()
            raise
        logs["channel"] = finish_deck("channel", channel, workdir)

        results = evaluate(logs, workdir, corner, vref, bench_sensor())
    except (BenchError, OSError) as problem:
        print(f"model bench: FAILED: {problem}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
