"""Log reading of scripts/sequencer_bench.py."""
import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "scripts" / "sequencer_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

MAIN_LOG = """-- good part at rest offset 0
ok: good part: PASS 1
FAIL: LO stuck high: PASS 0 (at 8745.0 us)
sequencer_tb: 3 failures in 51 checks
tb/sequencer_tb.sv:281: $finish called at 10065000000 (1ps)
"""
RESET_LOG = """UNKNOWN: PASS is x as RST_N falls (at 12.0 us)
MISSED: run after ST settled low: STEN did not rise after 5 clocks (at 455.1 us)
sequencer_reset_tb: 1 runs missed of 5
sequencer_reset_tb: 27 unknown outputs in 170 samples
"""
RESET_SUMMARY = "sequencer_reset_tb: 0 runs missed of 5\\nsequencer_reset_tb: 0 unknown outputs in 90 samples"


def test_known_counts():
    assert bench.read_failures(MAIN_LOG) == 3
    assert bench.read_unknown_outputs(RESET_LOG) == 27
    assert bench.read_missed_runs(RESET_LOG) == 1
    assert bench.read_failures(MAIN_LOG.replace("3 failures", "0 failures")) == 0


@pytest.mark.parametrize("log", [
    "",
    RESET_LOG.replace("1 runs missed of 5", "1 runs missed of 0"),
    RESET_LOG.replace("1 runs missed of 5", "6 runs missed of 5"),
    RESET_LOG.replace("1 runs missed", "one runs missed"),
    RESET_LOG + "sequencer_reset_tb: 0 runs missed of 5\n",
])
def test_bad_missed_run_summary_raises(log):
    with pytest.raises(bench.BenchError):
        bench.read_missed_runs(log)


@pytest.mark.parametrize("log", [
    "",
    "-- good part at rest offset 0\nok: good part: PASS 1\n",
    RESET_LOG,
    MAIN_LOG.replace("3 failures", "three failures"),
    MAIN_LOG.replace("in 51 checks", "in 0 checks"),
    MAIN_LOG.replace("3 failures", "52 failures"),
    MAIN_LOG + "sequencer_tb: 0 failures in 51 checks\n",
    "sequencer_tb: 3 failures in 51 checks and more\n",
])
def test_bad_failure_summary_raises(log):
    with pytest.raises(bench.BenchError):
        bench.read_failures(log)


@pytest.mark.parametrize("log", [
    "",
    MAIN_LOG,
    RESET_LOG.replace("27 unknown", "x unknown"),
    RESET_LOG.replace("in 170 samples", "in 0 samples"),
    RESET_LOG + RESET_LOG,
])
def test_bad_unknown_summary_raises(log):
    with pytest.raises(bench.BenchError):
        bench.read_unknown_outputs(log)


STUB = """module sequencer; endmodule
"""
TESTBENCH = """module {name};
  initial begin
    $display("{line}");
    $finish;
  end
endmodule
"""


def fake_project(tmp_path, main_line, reset_line, with_model=True):
    for folder in ("rtl", "model", "tb"):
        (tmp_path / folder).mkdir()
    (tmp_path / "rtl" / "sequencer.sv").write_text(STUB)
    if with_model:
        (tmp_path / "model" / "flacap.sv").write_text("module flacap_model; endmodule\n")
    (tmp_path / "tb" / "sequencer_tb.sv").write_text(TESTBENCH.format(name="sequencer_tb", line=main_line))
    (tmp_path / "tb" / "sequencer_reset_tb.sv").write_text(
        TESTBENCH.format(name="sequencer_reset_tb", line=reset_line))


@pytest.fixture
def project(tmp_path, monkeypatch):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_bench_prints_both_counts(project, capsys):
    fake_project(project, "sequencer_tb: 2 failures in 40 checks", RESET_SUMMARY)
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines and "unknown_outputs = 0" in lines
    mark = lines.index("cpu ticks (user system):")
    assert len(lines[mark + 1].split()) == 2 and all(part.isdigit() for part in lines[mark + 1].split())


def test_missed_reset_runs_count_as_failures(project, capsys):
    fake_project(project, "sequencer_tb: 0 failures in 40 checks",
                 RESET_SUMMARY.replace("0 runs missed", "2 runs missed"))
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines and "reset_runs_missed = 2" in lines


def test_bench_fails_without_the_missed_run_count(project, capsys):
    fake_project(project, "sequencer_tb: 0 failures in 40 checks",
                 "sequencer_reset_tb: 0 unknown outputs in 90 samples")
    assert bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_fails_without_a_count(project, capsys):
    fake_project(project, "sequencer_tb: done", RESET_SUMMARY)
    assert bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_fails_without_the_model(project, capsys):
    fake_project(project, "sequencer_tb: 0 failures in 40 checks", RESET_SUMMARY, with_model=False)
    assert bench.main() == 1
    assert "unknown_outputs =" not in capsys.readouterr().out


def test_bench_fails_on_a_fatal_stop(project):
    fake_project(project, "sequencer_tb: 0 failures in 40 checks", RESET_SUMMARY)
    (project / "tb" / "sequencer_reset_tb.sv").write_text(
        'module sequencer_reset_tb; initial begin\n'
        '  $display("sequencer_reset_tb: 0 unknown outputs in 90 samples");\n'
        '  $fatal(1, "watchdog");\n'
        'end endmodule\n')
    assert bench.main() == 1
