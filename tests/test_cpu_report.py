"""Short tests of scripts/cpu_report.py: known ticks, the order of the table, and bad logs."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_report  # noqa: E402


def write_run(root, where, ticks, name="run.log"):
    folder = root.joinpath(*where.split("/"))
    folder.mkdir(parents=True)
    (folder / name).write_text(f"Transient timepoints = 12\n{cpu_report.MARK}\n{ticks}\nquit\n")


def test_user_and_system_ticks_add_up():
    assert cpu_report.run_seconds(f"x = 1\n{cpu_report.MARK}\n300 120\n", 100) == pytest.approx(4.2)


def test_runs_sum_per_bench(tmp_path):
    root = tmp_path / "flacap"
    write_run(root, "spec/channel/tt", "300 100")
    write_run(root, "spec/offset/tt_sample_1", "100 0")
    write_run(root, "spec/offset/tt_sample_2", "50 50")
    write_run(root, "spec/model/slow", "700 50", name="command.log")
    totals, failed = cpu_report.collect([root], 100)
    assert failed == []
    assert totals == {"flacap/spec/channel": [pytest.approx(4.0), 1], "flacap/spec/offset": [pytest.approx(2.0), 2],
                      "flacap/spec/model": [pytest.approx(7.5), 1]}


@pytest.mark.parametrize("first, second", [(("a", 9.0), ("b", 1.0)), (("a", 1.0), ("b", 9.0))])
def test_table_puts_the_costliest_first_whatever_the_order(first, second):
    lines = cpu_report.table({first[0]: [first[1], 1], second[0]: [second[1], 3]})
    costly = first[0] if first[1] > second[1] else second[0]
    assert lines[1].split()[0] == costly
    assert lines[-1].split()[-1] == "10.0"


@pytest.mark.parametrize("text", [
    "no report here\n",
    f"{cpu_report.MARK}\n12 x\n",
    f"{cpu_report.MARK}\n",
    f"{cpu_report.MARK}\n1 2\n{cpu_report.MARK}\n1 2\n",
])
def test_bad_log_fails(text):
    with pytest.raises(cpu_report.BadLog):
        cpu_report.run_seconds(text, 100)


def test_main_fails_on_a_run_without_report(tmp_path, capsys):
    root = tmp_path / "flacap"
    write_run(root, "spec/channel/tt", "300 100")
    (root / "spec" / "noise" / "tt").mkdir(parents=True)
    (root / "spec" / "noise" / "tt" / "run.log").write_text("crashed\n")
    assert cpu_report.main([str(root)]) == 1
    assert "noise" in capsys.readouterr().err


def test_main_fails_on_missing_folder(tmp_path):
    assert cpu_report.main([str(tmp_path / "none")]) == 1


def test_signoff_summary_of_a_fault_is_not_a_run(tmp_path):
    root = tmp_path / "core"
    write_run(root, "faults/cf_unit_on_exb/run/spec/core/tt", "200 0")
    (root / "faults" / "cf_unit_on_exb" / "run.log").write_text("signoff 1.6c: core (analog)\nFAIL  lvs\n")
    totals, failed = cpu_report.collect([root], 100)
    assert failed == [] and totals == {"core/faults/cf_unit_on_exb/run/spec/core": [pytest.approx(2.0), 1]}
