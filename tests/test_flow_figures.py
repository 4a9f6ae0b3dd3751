"""Tests of flow/figures.py on a work folder of known reports (tests/cases/flow_work, from a flow run)."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
BASE = "ihp-sg13g2/sequencer/base"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "work"
    shutil.copytree(CASES / "flow_work", copy)
    return copy


def set_slack(path, side, value):
    text = path.read_text()
    old = next(line for line in text.splitlines() if line.startswith(f"worst slack {side} "))
    path.write_text(text.replace(old, f"worst slack {side} {value}"))


def test_known_reports_give_known_figures(work):
    found = figures.figures(work)
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(1.7267)
    assert found["hold_slack_ns"] == pytest.approx(0.1418)
    assert found["area_um2"] == pytest.approx(1955.92)
    assert found["cell_area_um2"] == pytest.approx(925.344)


def test_drc_report_counts_each_violation():
    assert figures.drc_violations((CASES / "flow_drc_two.rpt").read_text()) == 2
    assert figures.drc_violations("") == 0


def test_drc_report_without_violation_lines_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_violations("[ERROR DRT-0000] the router stopped\n")


def test_violations_add_up(work):
    shutil.copy(CASES / "flow_drc_two.rpt", work / "reports" / BASE / "5_route_drc.rpt")
    (work / "routes.log").write_text("unrouted: net4\nunrouted nets 1\n"
                                     "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n")
    assert figures.figures(work)["route_violations"] == 2 + 1 + 3


def test_unrouted_count_must_match_its_list():
    with pytest.raises(figures.ReportError):
        figures.unrouted_nets("unrouted nets 2\nunrouted: net4\n")


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_negative_slack_stays_negative_and_worst_corner_wins(work, worse):
    better = "fast" if worse == "slow" else "slow"
    set_slack(work / f"sta_{worse}.log", "max", "-0.2500")
    set_slack(work / f"sta_{better}.log", "max", "-0.1000")
    set_slack(work / f"sta_{worse}.log", "min", "-0.0300")
    set_slack(work / f"sta_{better}.log", "min", "0.0500")
    found = figures.figures(work)
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(-0.03)


def test_setup_and_hold_are_not_swapped(work):
    set_slack(work / "sta_slow.log", "max", "3.0000")
    set_slack(work / "sta_fast.log", "max", "4.0000")
    set_slack(work / "sta_slow.log", "min", "0.7000")
    set_slack(work / "sta_fast.log", "min", "0.6000")
    found = figures.figures(work)
    assert found["setup_slack_ns"] == pytest.approx(3.0)
    assert found["hold_slack_ns"] == pytest.approx(0.6)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "garbled"])
def test_unreadable_slack_fails(work, value):
    set_slack(work / "sta_fast.log", "min", value)
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_timer_warning_fails(work):
    path = work / "sta_slow.log"
    path.write_text(path.read_text().replace("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"))
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_slew_beyond_limit_fails(work):
    path = work / "sta_slow.log"
    violator = ("max slew\n\nPin                                    Limit    Slew   Slack\n"
                "------------------------------------------------------------\n"
                "_40_/Y                                  0.20    0.25   -0.05 (VIOLATED)\n")
    path.write_text(path.read_text().replace("== electrical\n", "== electrical\n" + violator))
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_driver_without_parasitics_fails(work):
    path = work / "sta_fast.log"
    text = path.read_text().replace("Found 1 unannotated drivers.\n clkload0/Y\n",
                                    "Found 2 unannotated drivers.\n clkload0/Y\n _41_/Y\n")
    path.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.figures(work)


@pytest.mark.parametrize("missing", ["sta_fast.log", "routes.log", f"reports/{BASE}/5_route_drc.rpt",
                                     f"logs/{BASE}/6_report.json"])
def test_missing_report_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_script_prints_figures_and_fails_without_reports(work, tmp_path):
    script = ROOT / "flow" / "figures.py"
    done = subprocess.run([sys.executable, str(script), str(work)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "route_violations = 0" in done.stdout and "hold_slack_ns = 0.1418" in done.stdout
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "none")], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


# ---- the routing check itself (flow/routes.tcl) on two nets cut from a routed sequencer

ROUTE_CASE = (CASES / "flow_route_case.def").read_text()
NET5_LAST_VIA = "      NEW Metal1 ( 45600 43680 ) Via1_XY\n"


def route_check(tmp_path, def_text):
    """The routing check's log for a DEF of the case's cells, read with the platform's LEFs."""
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home and shutil.which("openroad"), "OpenROAD and FLOW_HOME are needed"
    lef = pathlib.Path(flow_home) / "platforms" / "ihp-sg13g2" / "lef"
    (tmp_path / "case.def").write_text(def_text)
    (tmp_path / "load.tcl").write_text(
        f"read_lef {lef / 'sg13g2_tech.lef'}\nread_lef {lef / 'sg13g2_stdcell.lef'}\n"
        f"read_def {tmp_path / 'case.def'}\nwrite_db {tmp_path / 'case.odb'}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(tmp_path / "load.tcl")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "routes.tcl")],
                          capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, FLOW_ODB=str(tmp_path / "case.odb")))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_routing_check_passes_the_routed_nets(tmp_path):
    log = route_check(tmp_path, ROUTE_CASE)
    assert figures.unrouted_nets(log) == 0


def test_routing_check_counts_a_net_routed_to_some_of_its_pins(tmp_path):
    assert NET5_LAST_VIA in ROUTE_CASE
    log = route_check(tmp_path, ROUTE_CASE.replace(NET5_LAST_VIA, ""))
    assert figures.unrouted_nets(log) == 1
    assert re.search(r"^unrouted: net5 \(pins off its wire: _39_/A\)$", log, re.M), log


def test_routing_check_counts_a_net_with_no_wire(tmp_path):
    unrouted = re.sub(r"(- _00_ .*?USE SIGNAL)\n.*?;\n", r"\1 ;\n", ROUTE_CASE, flags=re.S)
    assert "Via1_YY ;" not in unrouted.split("- net5")[0]
    log = route_check(tmp_path, unrouted)
    assert figures.unrouted_nets(log) == 1
    assert "unrouted: _00_ " in log
