"""Short tests of scripts/model_bench.py: log reading, fits, deck composition and the model run."""
import math
import pathlib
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
    assert lines[0].startswith("//") and "tt" in lines[0]
    assert lines[1] == ".CF_FF(1.497380000e+02),"
    assert lines[2] == ".WAKE_PERIODS(2)"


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

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_design_values_read_six_mv_per_ff(tmp_path):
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
