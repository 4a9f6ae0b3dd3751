"""Short tests of scripts/model_bench.py: log reading, fits, deck composition and the model run."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- log reading

def test_figure_reads_one_value():
    assert model_bench.figure("x\ncf_ff = 1.4973800000e+02\n", "cf_ff") == pytest.approx(149.738)


def test_figure_missing_or_repeated_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figure("csense_ff = 2248\n", "cf_ff")
    with pytest.raises(model_bench.BenchError):
        model_bench.figure("cf_ff = 1\ncf_ff = 2\n", "cf_ff")


def test_garbled_value_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figure("cf_ff = 1.49e+0x2\n", "cf_ff")
    with pytest.raises(model_bench.BenchError):
        model_bench.figure("cf_ff = nan\n", "cf_ff")


def test_pairs_in_order_and_unmatched_fail():
    text = (CASES / "model_channel_log.txt").read_text()
    assert model_bench.pairs(text, "point_dc_ff", "point_held_v") == [
        (-60.0, pytest.approx(-0.3597)), (0.0, pytest.approx(0.0004)), (60.0, pytest.approx(0.3606))]
    with pytest.raises(model_bench.BenchError):
        model_bench.pairs("point_held_v = 0.1\npoint_dc_ff = 0\n", "point_dc_ff", "point_held_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.pairs("point_dc_ff = 0\npoint_dc_ff = 1\npoint_held_v = 0\n", "point_dc_ff", "point_held_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.pairs("point_dc_ff = 0\n", "point_dc_ff", "point_held_v")


# ---- fits

def test_best_line_known_slope():
    slope, intercept = model_bench.best_line([-60.0, 0.0, 60.0], [-0.3597, 0.0004, 0.3606])
    assert slope * 1000 == pytest.approx(6.0025, abs=1e-4)
    assert intercept == pytest.approx(0.0004333, abs=1e-6)


def test_nonlinearity_of_a_bow():
    xs = [-60.0 + k for k in range(121)]
    # a parabola 0.36 mV high at the ends: the best line is flat at its mean (61/180 of it over
    # these 121 points), so the ends deviate by 119/180 of 0.36 mV
    ys = [0.006 * x + 0.36e-3 * (x / 60.0) ** 2 for x in xs]
    expected = 0.36e-3 * 119 / 180 / 0.36 * 100
    assert model_bench.nonlinearity_pct_fs(xs, ys) == pytest.approx(expected, rel=1e-6)
    doubled = [0.006 * x + 0.72e-3 * (x / 60.0) ** 2 for x in xs]
    assert model_bench.nonlinearity_pct_fs(xs, doubled) == pytest.approx(2 * expected, rel=1e-6)


@pytest.mark.parametrize("bow", [0.36e-3, -0.36e-3, 0.72e-3, -0.72e-3])
def test_nonlinearity_of_a_bow_of_either_sign(bow):
    xs = [-60.0 + k for k in range(121)]
    ys = [0.006 * x + bow * (x / 60.0) ** 2 for x in xs]
    assert model_bench.nonlinearity_pct_fs(xs, ys) == pytest.approx(abs(bow) * 119 / 180 / 0.36 * 100, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_nonlinearity_of_an_s_bend_of_either_sign(sign):
    # a cubic 0.36 mV at the ends of +/-1: the best line takes 3/5 of it (the cubic's projection
    # on x over a uniform span), so the largest deviation is 2/5 of 0.36 mV, at the ends
    xs = [-60.0 + k for k in range(121)]
    ys = [0.006 * x + sign * 0.36e-3 * (x / 60.0) ** 3 for x in xs]
    slope, _ = model_bench.best_line(xs, ys)
    expected = max(abs(sign * 0.36e-3 * (x / 60.0) ** 3 - (slope - 0.006) * x) for x in xs) / 0.36 * 100
    assert model_bench.nonlinearity_pct_fs(xs, ys) == pytest.approx(expected, rel=1e-9)
    assert 0.035 < model_bench.nonlinearity_pct_fs(xs, ys) < 0.045


def test_straight_line_has_no_nonlinearity():
    xs = [-60.0, -30.0, 0.0, 30.0, 60.0]
    assert model_bench.nonlinearity_pct_fs(xs, [0.006 * x - 0.001 for x in xs]) == pytest.approx(0.0, abs=1e-9)


def test_one_point_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.best_line([60.0], [0.36])
    with pytest.raises(model_bench.BenchError):
        model_bench.best_line([60.0, 60.0], [0.36, 0.37])


def sweep(gain, k1, k2, k4, offset_in=1e-6, offset_out=2e-4):
    outputs, inputs = [], []
    for k in range(-20, 21):
        v = 0.48 * k / 20
        outputs.append(v + offset_out)
        inputs.append(v * (1 + k1 * v + k2 * v * v + k4 * v ** 4) / gain + offset_in)
    return outputs, inputs


def test_gain_fit_known_answer():
    gain, (k1, k2, k3, k4), residual = model_bench.gain_against_swing(*sweep(9800.0, 0.05, 0.8, 4.0))
    assert gain == pytest.approx(9800.0, rel=1e-6)
    assert k1 == pytest.approx(0.05, abs=1e-6)
    assert k2 == pytest.approx(0.8, rel=1e-5)
    assert k3 == pytest.approx(0.0, abs=1e-5)
    assert k4 == pytest.approx(4.0, rel=1e-5)
    assert residual < 1e-6


def test_gain_fit_catches_a_factor_of_two():
    outputs, inputs = sweep(9800.0, 0.0, 0.8, 4.0)
    gain, _, _ = model_bench.gain_against_swing(outputs, [2 * v for v in inputs])
    assert gain == pytest.approx(9800.0 / 2, rel=1e-6)


def test_gain_fit_positive_feedback_fails():
    outputs, inputs = sweep(9800.0, 0.0, 0.8, 4.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_against_swing(outputs, [-v for v in inputs])


def test_gain_fit_short_or_flat_sweep_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_against_swing([0.0, 0.1], [0.0, 1e-5])
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_against_swing([0.1 * k for k in range(10)], [0.0] * 10)


# ---- decks and parameters

def test_compose_drops_the_cells_own_copy_and_places_the_header():
    deck = "* title\n.include spice/ca_core.spice\n.include spice/ca.spice\nx sim_args=[\"$ROOT/a\"]\n"
    text = model_bench.compose(deck, "/run/header.spice", "/run/cells.spice", {"ca_core", "ota"})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include spice/ca_core.spice" not in lines
    assert ".include spice/ca.spice" in lines
    assert f"x sim_args=[\"{model_bench.ROOT}/a\"]" in lines


def test_compose_needs_a_title():
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(".include spice/ca.spice\n", "h", "n", set())


def test_params_text_lists_each_once_without_a_trailing_comma():
    text = model_bench.params_text({"CF_FF": 149.738, "WAKE_PERIODS": 2}, "tt")
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by scripts/model_bench.py") and "tt" in lines[0]
    values = [line for line in lines if not line.startswith("//")]
    assert values == [".CF_FF(1.497380000e+02),", ".WAKE_PERIODS(2)"]


def test_params_text_names_the_run_of_each_parameter():
    text = model_bench.params_text({"CF_FF": 150.0, "TAU_NS": 120.0, "WAKE_PERIODS": 2, "C0_FF": 500.0}, "slow")
    comments = [line for line in text.splitlines()[1:] if line.startswith("//")]
    assert any("caps deck" in line and line.endswith(": CF_FF") for line in comments)
    assert any("settling deck" in line and line.endswith(": TAU_NS WAKE_PERIODS") for line in comments)
    assert any("bench sensor" in line and line.endswith(": C0_FF") for line in comments)
    assert not any("channel run" in line and "TAU_NS" in line for line in comments)


def test_every_model_parameter_has_a_source():
    text = (ROOT / "model" / "flacap.sv").read_text()
    block = text[text.index("module flacap_model #("):text.index(") (")]
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", block)) - {"NOISE_ON", "NOISE_SEED"}
    sourced = {name for _, names in model_bench.SOURCES for name in names}
    assert declared == sourced


def test_bench_sensor_reads_the_channel_runs_sensor(tmp_path):
    assert model_bench.bench_sensor() == {"C0_FF": pytest.approx(500.0), "CP_FF": pytest.approx(1000.0)}
    other = tmp_path / "sensor.inc"
    other.write_text(".subckt bench_sensor EX SP SN VSS cp=2p c0=450f\n.ends\n")
    assert model_bench.bench_sensor(other) == {"C0_FF": pytest.approx(450.0), "CP_FF": pytest.approx(2000.0)}
    other.write_text(".subckt bench_sensor EX SP SN VSS\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_sensor(other)


class FinishedProcess:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def test_deck_with_an_error_line_fails(tmp_path):
    (tmp_path / "caps.log").write_text("cf_ff = 150\nError: RHS \"csum_ff - cf_ff\" invalid\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.finish_deck("caps", FinishedProcess(0), tmp_path)
    (tmp_path / "caps.log").write_text("cf_ff = 150\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.finish_deck("caps", FinishedProcess(1), tmp_path)
    assert "cf_ff" in model_bench.finish_deck("caps", FinishedProcess(0), tmp_path)


def test_missing_environment_fails():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


# ---- the model with its design values

def need_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is needed"


def test_model_design_values_read_six_mv_per_ff(tmp_path):
    need_icarus()
    (tmp_path / "model_params.svh").write_text(".CF_FF(150.0),\n.BIAS_STARTUP_US(1.0)\n")
    out = model_bench.run_model(tmp_path, ["+points=5", "+span_ff=60"], False)
    points = model_bench.pairs(out, "point_dc_ff", "point_held_v")
    slope, _ = model_bench.best_line([p[0] for p in points], [p[1] for p in points])
    # 6 mV/fF less the two loops' gain errors (about 0.2 %) at the design values
    assert 5.98e-3 < slope < 6.0e-3
    (tmp_path / "model_params.svh").write_text(".CF_FF(75.0),\n.BIAS_STARTUP_US(1.0)\n")
    out = model_bench.run_model(tmp_path, ["+points=5", "+span_ff=60"], False)
    points = model_bench.pairs(out, "point_dc_ff", "point_held_v")
    doubled, _ = model_bench.best_line([p[0] for p in points], [p[1] for p in points])
    assert doubled == pytest.approx(2 * slope, rel=2e-3)


# ---- the long records (scripts/model_records.py)

import model_records  # noqa: E402


def test_periodogram_keeps_a_sine_power_at_its_frequency():
    amplitude = 1e-3
    samples = [amplitude * math.sin(2 * math.pi * 25e3 * k / 100e3 + 0.3) for k in range(8192)]
    frequency, psd = model_records.periodogram(samples)
    step = frequency[1] - frequency[0]
    assert sum(psd) * step == pytest.approx(amplitude ** 2 / 2, rel=0.02)
    assert frequency[max(range(len(psd)), key=lambda k: psd[k])] == pytest.approx(25e3)


def test_periodogram_needs_two_segments():
    with pytest.raises(model_bench.BenchError):
        model_records.periodogram([0.0] * 1500)


def test_records_refuse_a_foreign_parameter_file(tmp_path):
    foreign = tmp_path / "model_params.svh"
    foreign.write_text(".CF_FF(150.0)\n")
    with pytest.raises(model_bench.BenchError):
        model_records.prepare(foreign, tmp_path / "out.txt")
    with pytest.raises(model_bench.BenchError):
        model_records.prepare(tmp_path / "none.svh", tmp_path / "out.txt")
    assert model_records.main(["model_records.py", "linearity", str(foreign), str(tmp_path / "a.txt"),
                               str(tmp_path / "a.png")]) == 1
    assert not (tmp_path / "a.png").exists()


# ---- the whole evaluation on synthetic logs

def synthetic_logs(cs_ff, cfb_ff, transistor_mv_ff, ccc_p_ff=500.0, ccc_n_ff=500.0):
    """Block logs of a channel with a near-ideal OTA (A0 = 1e7) and the given S&H and Ccc."""
    caps = {"cf_p_ff": 150.0, "cf_n_ff": 150.0, "ccc_p_ff": ccc_p_ff, "ccc_n_ff": ccc_n_ff,
            "ct_p_ff": 20.0, "ct_n_ff": 20.0, "node_p_ff": 200.0 + ccc_p_ff, "node_n_ff": 200.0 + ccc_n_ff,
            "cs_ff": cs_ff, "cfb_ff": cfb_ff, "sh_cin_ff": 70.0}
    gain = []
    for k in range(-10, 11):
        v = 0.05 * k
        gain += [f"swing_point = {k}", f"ca_out_v = {v:.9e}", f"ca_in_v = {v / 1e7:.9e}",
                 f"sh_out_v = {v:.9e}", f"sh_in_v = {v / 1e7:.9e}"]
    held = transistor_mv_ff * 60e-3
    return {
        "caps": "\n".join(f"{name} = {value:.9e}" for name, value in caps.items()) + "\n",
        "gain": "\n".join(gain) + "\n",
        "settling": "wake_periods = 2.0\npex_delay_ns = 800\ntau_ns = 100\n",
        "startup": "bias_startup_us = 1.0\n",
        "noise": "noise_ca_mv = 0.5\nnoise_sh_autozero_mv = 9.9\nnoise_sh_switch_mv = 0.4\n"
                 "noise_sh_p2_mv = 0.1\nnoise_sh_hold_mv = 0.06\nnoise_sh_rs_ground_mv = 0.1\n",
        "channel": f"point_dc_ff = -60\npoint_held_v = {-held:.9e}\npoint_dc_ff = 60\npoint_held_v = {held:.9e}\n",
    }


SENSOR = {"C0_FF": 500.0, "CP_FF": 1000.0}


@pytest.mark.parametrize("cs_ff, cfb_ff", [(1000.0, 800.0), (800.0, 1000.0)])
@pytest.mark.parametrize("transistor_high", [1.01, 0.99])
def test_evaluate_known_answer(tmp_path, cs_ff, cfb_ff, transistor_high):
    # VREF/Cf is 6 mV/fF and the S&H scales it by Cs/Cfb; the OTAs' error is a few ppm
    need_icarus()
    model_mv_ff = 6.0 * cs_ff / cfb_ff
    found = model_bench.evaluate(synthetic_logs(cs_ff, cfb_ff, model_mv_ff * transistor_high), tmp_path,
                                 "tt", 0.9, SENSOR)
    assert found["sensitivity_mv_ff"] == pytest.approx(model_mv_ff, rel=1e-4)
    assert found["transistor_sensitivity_mv_ff"] == pytest.approx(model_mv_ff * transistor_high, rel=1e-6)
    assert found["sensitivity_error_pct"] == pytest.approx((1 / transistor_high - 1) * 100, abs=2e-3)
    assert found["sh_cs_cfb"] == pytest.approx(cs_ff / cfb_ff)
    assert found["nonlinearity_pct_fs"] < 1e-4
    assert found["model_offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["wake_periods"] == 2 and found["tau_ns"] == pytest.approx(100.0)

    # the S&H autozero noise is the virtual ground's times (Cs + Cfb + Cin)/Cfb
    text = (tmp_path / "model_params.svh").read_text()
    expected = 0.1 * (cs_ff + cfb_ff + 70.0) / cfb_ff
    assert f".NOISE_SH_AUTOZERO_MV({expected:.9e})," in text


@pytest.mark.parametrize("ccc_p_ff, ccc_n_ff", [(500.5, 499.5), (499.5, 500.5)])
def test_evaluate_offset_from_the_ccc_imbalance(tmp_path, ccc_p_ff, ccc_n_ff):
    # the P side's extra Ccc takes VREF (Ccc_p - Ccc_n) from the difference: -6 mV per fF here
    need_icarus()
    found = model_bench.evaluate(synthetic_logs(1000.0, 1000.0, 6.0, ccc_p_ff, ccc_n_ff), tmp_path, "tt", 0.9, SENSOR)
    assert found["model_offset_mv"] == pytest.approx(-6.0 * (ccc_p_ff - ccc_n_ff), rel=1e-3)
    assert found["ccc_imbalance_ff"] == pytest.approx(ccc_p_ff - ccc_n_ff)
    assert found["sensitivity_mv_ff"] == pytest.approx(6.0, rel=1e-4)


@pytest.mark.parametrize("broken", [
    ("caps", "cs_ff = 1.000000000e+03\n", ""),
    ("caps", "node_p_ff = 7.000000000e+02", "node_p_ff = 6.000000000e+02"),
    ("settling", "wake_periods = 2.0\n", "wake_periods = 2.5\n"),
    ("settling", "tau_ns = 100\n", ""),
    ("noise", "noise_sh_rs_ground_mv = 0.1\n", ""),
    ("channel", "point_dc_ff = 60\n", "point_dc_ff = 0\n"),
    ("gain", "ca_in_v = ", "ca_in_v = -"),
])
def test_evaluate_missing_or_garbled_log_fails(tmp_path, broken):
    logs = synthetic_logs(1000.0, 1000.0, 6.0)
    name, old, new = broken
    assert old in logs[name]
    logs[name] = logs[name].replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.evaluate(logs, tmp_path, "tt", 0.9, SENSOR)


def model_slope(tmp_path, lines):
    need_icarus()
    (tmp_path / "model_params.svh").write_text(",\n".join(lines) + "\n")
    out = model_bench.run_model(tmp_path, ["+points=5", "+span_ff=60"], False)
    points = model_bench.pairs(out, "point_dc_ff", "point_held_v")
    slope, _ = model_bench.best_line([p[0] for p in points], [p[1] for p in points])
    return slope, dict(points)[0.0]


def test_rest_capacitance_moves_the_gain(tmp_path):
    # The common-mode charge (C0 - Ccc) VREF lifts both inputs by its share of the node total
    # (2200 fF at C0 = 500 fF), which the excitation loses: +50/2150 at 450 fF, -50/2250 at 550 fF.
    nominal, _ = model_slope(tmp_path, [".BIAS_STARTUP_US(1.0)"])
    low, _ = model_slope(tmp_path, [".C0_FF(450.0)", ".BIAS_STARTUP_US(1.0)"])
    high, _ = model_slope(tmp_path, [".C0_FF(550.0)", ".BIAS_STARTUP_US(1.0)"])
    assert low / nominal == pytest.approx(1 + 50 / 2150, rel=2e-4)
    assert high / nominal == pytest.approx(1 - 50 / 2250, rel=2e-4)


def test_cf_imbalance_turns_common_mode_charge_into_offset(tmp_path):
    # with no common-mode charge a Cf imbalance moves no sample at dC = 0; with C0 above Ccc it does
    _, balanced = model_slope(tmp_path, [".CF_DIFF_FF(3.0)", ".BIAS_STARTUP_US(1.0)"])
    _, loaded = model_slope(tmp_path, [".CF_DIFF_FF(3.0)", ".C0_FF(550.0)", ".BIAS_STARTUP_US(1.0)"])
    assert balanced == pytest.approx(0.0, abs=1e-7)
    assert abs(loaded) > 1e-4


def test_rest_capacitance_replaces_its_one_line():
    text = "// Generated by scripts/model_bench.py\n.C0_FF(5.000000000e+02),\n.CF_FF(1.5e+02)\n"
    assert ".C0_FF(4.500000000e+02),\n" in model_records.with_rest_capacitance(text, 450.0)
    with pytest.raises(model_bench.BenchError):
        model_records.with_rest_capacitance(".CF_FF(1.5e+02)\n", 450.0)
    with pytest.raises(model_bench.BenchError):
        model_records.with_rest_capacitance(text + ".C0_FF(1.0)\n", 450.0)


def test_rest_record_known_answer(tmp_path):
    need_icarus()
    params = tmp_path / "model_params.svh"
    params.write_text(model_bench.params_text({"C0_FF": 500.0, "CF_FF": 150.0, "BIAS_STARTUP_US": 1.0}, "tt"))
    out = tmp_path / "rest.txt"
    assert model_records.main(["model_records.py", "rest", str(params), str(out), "450,550"]) == 0
    rows = {float(line.split()[0]): [float(v) for v in line.split()[1:]]
            for line in out.read_text().splitlines() if re.match(r"^\s+\d", line)}
    assert set(rows) == {450.0, 500.0, 550.0}
    assert rows[450.0][1] == pytest.approx((1 + 50 / 2150) * 100 - 100, abs=0.02)
    assert rows[550.0][1] == pytest.approx((1 - 50 / 2250) * 100 - 100, abs=0.02)
    assert model_records.main(["model_records.py", "rest", str(params), str(out), "450,x"]) == 1
