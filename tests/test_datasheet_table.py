"""Tests of the datasheet's characteristics table (scripts/datasheet_table.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table as table  # noqa: E402


def full_rows(value="1.0"):
    return [{"row": row, "where": "tt", "value": value} for row, *_ in table.ROWS]


LIMITS = {row: {"name": row, "max": 1.0} for row, *_ in table.ROWS}


def characteristics(rows, limits=LIMITS):
    return table.characteristics(table.figures(rows), limits)


def test_least_typical_greatest_in_both_orders():
    for order in ([("slow", "5.9"), ("tt", "6.0"), ("fast", "6.1")],
                  [("fast", "6.1"), ("tt", "6.0"), ("slow", "5.9")]):
        rows = full_rows() + [{"row": "sensitivity", "where": w, "value": v} for w, v in order]
        rows = [r for r in rows if not (r["row"] == "sensitivity" and r["value"] == "1.0")]
        line = next(l for l in characteristics(rows).splitlines()
                    if l.startswith("| Sensitivity, capacitors"))
        cells = [c.strip() for c in line.split("|")]
        assert cells[2:5] == ["5.9", "6", "6.1"]


def test_single_typical_figure_has_no_range():
    line = next(l for l in characteristics(full_rows("0.9")).splitlines()
                if l.startswith("| Output noise"))
    cells = [c.strip() for c in line.split("|")]
    assert cells[2:5] == ["", "0.9", ""]


def test_missing_row_fails():
    rows = [r for r in full_rows() if r["row"] != "noise"]
    with pytest.raises(table.BadInput):
        characteristics(rows)


def test_garbled_value_fails():
    with pytest.raises(table.BadInput):
        table.figures([{"row": "noise", "where": "tt", "value": "n/a"}])


def test_replace_keeps_text_around_markers():
    text = f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n"
    new = table.replace(text, "| t |", "run X")
    assert new.startswith("head\n") and new.endswith("tail\n")
    assert "old" not in new and "| t |" in new and "run X" in new


def test_replace_without_markers_fails():
    with pytest.raises(table.BadInput):
        table.replace("no markers", "| t |", "run X")


def test_typical_is_the_worst_loop_in_both_orders():
    for order in (["70", "95"], ["95", "70"]):
        rows = [r for r in full_rows() if r["row"] != "stability"]
        rows += [{"row": "stability", "where": "tt", "value": v} for v in order]
        line = next(l for l in characteristics(rows).splitlines()
                    if l.startswith("| Phase margin, differential"))
        assert [c.strip() for c in line.split("|")][2:5] == ["70", "70", "95"]
        rows = [r for r in full_rows() if r["row"] != "startup"]
        rows += [{"row": "startup", "where": "tt", "value": v} for v in order]
        line = next(l for l in characteristics(rows).splitlines()
                    if l.startswith("| Bias start-up"))
        assert [c.strip() for c in line.split("|")][2:5] == ["70", "95", "95"]


def test_limit_column_reads_ranges_bounds_and_stretch_rows():
    assert table.limit({"min": 5.82, "max": 6.18}) == "5.82 to 6.18"
    assert table.limit({"min": 60.0}) == ">= 60"
    assert table.limit({"max": 0.36}) == "<= 0.36"
    assert table.limit({"max": 0.1, "stretch": True}) == "<= 0.1 (stretch)"
    assert table.limit({"stretch": True}) == "reported"


def test_limit_is_placed_beside_its_row():
    limits = dict(LIMITS, noise={"name": "noise", "max": 1.2}, settling={"name": "settling", "max": 3.0})
    lines = characteristics(full_rows(), limits).splitlines()
    noise = next(l for l in lines if l.startswith("| Output noise"))
    settling = next(l for l in lines if l.startswith("| Settling"))
    assert [c.strip() for c in noise.split("|")][5] == "<= 1.2"
    assert [c.strip() for c in settling.split("|")][5] == "<= 3"


def test_row_without_limit_fails():
    limits = {row: spec for row, spec in LIMITS.items() if row != "memory"}
    with pytest.raises(table.BadInput):
        characteristics(full_rows(), limits)


def test_included_file_adds_its_rows_and_the_project_file_its_own(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.n"\nmax = 1.2\n')
    (tmp_path / "signoff" / "main.toml").write_text(
        'include = "signoff/locked.toml"\n[[spec]]\nname = "memory"\nfigure = "channel.m"\nmax = 0.36\n')
    found = table.specs("signoff/main.toml", tmp_path)
    assert table.limit(found["noise"]) == "<= 1.2" and table.limit(found["memory"]) == "<= 0.36"


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(table.BadInput):
        table.specs("none.toml", tmp_path)
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(table.BadInput):
        table.specs("bad.toml", tmp_path)


def results_line(rows, spec, row="memory"):
    text = table.results(table.figures(rows), {row: spec})
    return [c.strip() for c in text.splitlines()[2].split("|")]


def test_results_worst_is_nearest_a_limit_in_both_orders():
    spec = {"name": "memory", "figure": "channel.memory_mv", "max": 0.36, "unit": "mV"}
    for order in ([("tt", "0.02"), ("slow", "0.3")], [("slow", "0.3"), ("tt", "0.02")]):
        rows = [{"row": "memory", "where": w, "value": v} for w, v in order]
        assert results_line(rows, spec)[3:5] == ["0.3 mV", "slow"]
    low = {"name": "gain", "figure": "loops.ota_gain_db", "min": 67, "unit": "dB"}
    for order in ([("tt", "80"), ("slow", "74")], [("slow", "74"), ("tt", "80")]):
        rows = [{"row": "gain", "where": w, "value": v} for w, v in order]
        assert results_line(rows, low, "gain")[3:5] == ["74 dB", "slow"]


def test_results_range_picks_the_closer_end():
    spec = {"name": "sensitivity", "figure": "channel.sensitivity_mv_ff", "min": 5.82, "max": 6.18}
    rows = [{"row": "sensitivity", "where": "slow", "value": "5.85"},
            {"row": "sensitivity", "where": "fast", "value": "6.1"}]
    assert results_line(rows, spec, "sensitivity")[3:6] == ["5.85", "slow", table.CORE]


def test_results_row_without_figure_says_so():
    spec = {"name": "noise", "figure": "noise.noise_mv_rms", "max": 1.2}
    assert results_line([], spec, "noise")[3] == "no figure in this run"


def test_results_unknown_bench_fails():
    with pytest.raises(table.BadInput):
        table.results({}, {"x": {"name": "x", "figure": "nobench.x", "max": 1}})


def test_results_row_view_and_stretch_limit():
    spec = {"name": "ota_gain", "figure": "loops.ota_gain_db", "min": 67, "unit": "dB"}
    rows = [{"row": "ota_gain", "where": "slow", "value": "74"}]
    cells = results_line(rows, spec, "ota_gain")
    assert cells[2] == ">= 67 dB" and cells[5] == "schematic"
    stretch = {"name": "nonlinearity", "figure": "model.x", "max": 0.1, "unit": "%", "stretch": True}
    rows = [{"row": "nonlinearity", "where": "tt", "value": "0.01"}]
    cells = results_line(rows, stretch, "nonlinearity")
    assert cells[2] == "<= 0.1 % (stretch)" and cells[5] == "model"


def test_wakeup_and_nonlinearity_carry_their_conditions():
    line = next(l for l in characteristics(full_rows()).splitlines() if l.startswith("| Wake-up"))
    assert "PD falling with a rising CLK edge" in line
    line = next(l for l in characteristics(full_rows()).splitlines() if l.startswith("| Nonlinearity"))
    assert "the model's figure" in line and "no even-order term" in line
    spec = {"name": "wakeup", "figure": "wakeup.wake_us", "max": 50, "unit": "us"}
    cells = results_line([{"row": "wakeup", "where": "tt", "value": "14.9"}], spec, "wakeup")
    assert cells[7] == "PD falling with a rising CLK edge"
    spec = {"name": "memory", "figure": "channel.memory_mv", "max": 0.36, "unit": "mV"}
    assert results_line([{"row": "memory", "where": "tt", "value": "0.01"}], spec)[7] == ""
