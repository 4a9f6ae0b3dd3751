"""Tests of the datasheet plot script's readers (scripts/datasheet_plots.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as plots  # noqa: E402


def test_wave_reads_named_columns():
    text = " time vout vca\n 0 0.1 -0.2\n 1e-6 0.3 -0.4\n"
    columns = plots.wave(text)
    assert columns["time"] == [0.0, 1e-6]
    assert columns["vout"] == [0.1, 0.3]
    assert columns["vca"] == [-0.2, -0.4]


def test_wave_fails_on_a_short_line():
    with pytest.raises(plots.BadInput):
        plots.wave("time vout\n0 1\n1e-6\n")


def test_wave_fails_on_garbage():
    with pytest.raises(plots.BadInput):
        plots.wave("time vout\n0 1\n1e-6 abc\n")


def test_wave_fails_when_empty():
    with pytest.raises(plots.BadInput):
        plots.wave("")


def test_spread_orders_corners_and_keeps_values():
    rows = [{"row": "settling", "where": "fast", "value": "0.6"},
            {"row": "settling", "where": "tt", "value": "0.75"},
            {"row": "settling", "where": "slow", "value": "1.5"}]
    assert plots.spread(rows)["settling"] == [("tt", 0.75), ("slow", 1.5), ("fast", 0.6)]


def test_spread_fails_on_an_unread_value():
    with pytest.raises(plots.BadInput):
        plots.spread([{"row": "settling", "where": "tt", "value": ""}])


def test_position_between_limits():
    assert plots.position(6.0, 5.82, 6.18) == pytest.approx(0.5)
    assert plots.position(1.5, 0.0, 3.0) == pytest.approx(0.5)
    assert plots.position(3.0, 0.0, 3.0) == pytest.approx(1.0)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["datasheet_plots.py", str(tmp_path / "none"), str(tmp_path / "out")]) == 1


def test_sweep_points_from_the_model_table():
    text = ("Model linearity sweep\n\nsensitivity (best straight line)   5.9990 mV/fF\n"
            "    dC (fF)   held (mV)   deviation (% FS)\n"
            "      -60.0   -358.0393            0.00694\n"
            "       60.0    361.8   -0.00694\n")
    assert plots.sweep_points(text) == [(-60.0, pytest.approx(-0.3580393)),
                                        (60.0, pytest.approx(0.3618))]


def test_sweep_points_fail_without_rows():
    with pytest.raises(plots.BadInput):
        plots.sweep_points("Model linearity sweep\nnothing here\n")


def write_channel_wave(run_dir, start, stop):
    folder = run_dir / "channel" / "tt"
    folder.mkdir(parents=True)
    lines = [" time vout vca v(xdut.pex)"]
    for k in range(101):
        time = start + (stop - start) * k / 100
        lines.append(f" {time:.6e} 0.36 0.36 0")
    (folder / "channel_wave.txt").write_text("\n".join(lines) + "\n")


def test_settling_plot_reads_the_first_rise_after_the_fall(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    write_channel_wave(tmp_path, 54e-6, 61e-6)
    out = tmp_path / "settling.png"
    assert plots.plot_settling(str(tmp_path), str(out)) == pytest.approx(0.36)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_settling_plot_fails_outside_its_window(tmp_path):
    write_channel_wave(tmp_path, 90e-6, 101e-6)
    with pytest.raises(plots.BadInput):
        plots.plot_settling(str(tmp_path), str(tmp_path / "settling.png"))
