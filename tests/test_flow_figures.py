"""Tests of the flow's figures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Five entries of a real DRC report: the routed sequencer's cells, routed again on li1 and met1
# alone for one iteration of the detailed router.
DRC_CASE = ROOT / "tests" / "cases" / "tmseq_route_drc.rpt"


def timing(path, corner, setup, hold):
    path.write_text("Startpoint: sync[1]$_DFF_PN0_\n  0.49  0.49  clock network delay\n"
                    f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n")
    return path


def route_log(path, *counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    path.write_text("[INFO DRT-0195] Start detailed routing.\n" + "\n".join(lines) + "\n")
    return path


def checks(path, antenna=0, cells=48, area="565.54"):
    path.write_text(f"[INFO ANT-0002] Found {antenna} net violations.\n"
                    f"[INFO ANT-0001] Found {2 * antenna} pin violations.\n"
                    f"cells: {cells}\ncell_area_um2: {area}\n")
    return path


@pytest.fixture
def reports(tmp_path):
    """A clean run: reports of both corners, an empty DRC report and no antenna violation."""
    files = {
        "slow": timing(tmp_path / "timing_slow.rpt", "slow", "9.2655", "0.9262"),
        "fast": timing(tmp_path / "timing_fast.rpt", "fast", "9.6940", "0.2547"),
        "drc": tmp_path / "5_route_drc.rpt",
        "log": route_log(tmp_path / "5_2_route.log", 2, 0),
        "checks": checks(tmp_path / "checks.log"),
    }
    files["drc"].write_text("")
    return files


def run(files):
    command = [sys.executable, str(ROOT / "scripts" / "flow_figures.py"),
               "--timing", f"slow={files['slow']}", "--timing", f"fast={files['fast']}",
               "--drc", str(files["drc"]), "--route-log", str(files["log"]), "--checks", str(files["checks"])]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def test_clean_run(reports):
    print("clean run: hold at the fast corner is the worst slack")
    status, figures, _ = run(reports)
    assert status == 0
    assert figures["wns_ns"] == pytest.approx(0.2547)
    assert figures["setup_slow_ns"] == pytest.approx(9.2655)
    assert figures["hold_fast_ns"] == pytest.approx(0.2547)
    assert figures["violations"] == 0
    assert figures["cells"] == 48
    assert figures["cell_area_um2"] == pytest.approx(565.54)


@pytest.mark.parametrize("slow, fast, expected", [
    (("9.2", "-0.31"), ("9.6", "0.25"), -0.31),
    (("9.2", "0.93"), ("9.6", "-0.12"), -0.12),
    (("-1.5", "0.93"), ("9.6", "0.25"), -1.5),
    (("9.2", "0.93"), ("-2.25", "0.25"), -2.25),
])
def test_worst_of_four(reports, slow, fast, expected):
    print(f"slow setup, hold {slow}, fast {fast}: worst {expected}")
    timing(reports["slow"], "slow", *slow)
    timing(reports["fast"], "fast", *fast)
    status, figures, _ = run(reports)
    assert status == 0
    assert figures["wns_ns"] == pytest.approx(expected)


def test_route_and_antenna_violations_add(reports):
    print("five router violations from a real report and three antenna nets")
    shutil.copy(DRC_CASE, reports["drc"])
    route_log(reports["log"], 172, 5)
    checks(reports["checks"], antenna=3)
    status, figures, _ = run(reports)
    assert status == 0
    assert figures["drc_violations"] == 5
    assert figures["antenna_nets"] == 3
    assert figures["violations"] == 8


@pytest.mark.parametrize("name", ["slow", "fast", "drc", "log", "checks"])
def test_missing_report_fails(reports, name):
    print(f"missing {name} report")
    os.remove(reports[name])
    status, figures, message = run(reports)
    assert status != 0
    assert not figures
    assert "no such file" in message


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_ns 9.2\n",
    "corner slow\nsetup_slack_ns 9.2\nhold_slack_ns nan\n",
    "corner slow\nsetup_slack_ns 9.2\nhold_slack_ns 0.9\nhold_slack_ns 0.8\n",
    "corner slow\nsetup_slack_ns 1e+30\nhold_slack_ns 0.9\n",
    "corner slow\nsetup_slack_ns 9.2\nhold_slack_ns 0.9ns\n",
    "corner fast\nsetup_slack_ns 9.2\nhold_slack_ns 0.9\n",
    "setup_slack_ns 9.2\nhold_slack_ns 0.9\n",
    "",
])
def test_garbled_timing_fails(reports, text):
    print(f"garbled timing report {text!r}")
    reports["slow"].write_text(text)
    status, figures, _ = run(reports)
    assert status != 0
    assert not figures


def test_truncated_drc_report_fails(reports):
    print("DRC report cut inside its last entry")
    lines = DRC_CASE.read_text().splitlines()
    reports["drc"].write_text("\n".join(lines[:-1]) + "\n")
    route_log(reports["log"], 5)
    status, figures, message = run(reports)
    assert status != 0
    assert not figures
    assert "bbox" in message


def test_foreign_line_in_drc_report_fails(reports):
    print("DRC report with a line of another format")
    reports["drc"].write_text(DRC_CASE.read_text() + "total 5\n")
    route_log(reports["log"], 5)
    status, figures, _ = run(reports)
    assert status != 0
    assert not figures


@pytest.mark.parametrize("counts", [(), (5, 4)])
def test_router_log_must_agree(reports, counts):
    print(f"router log with final counts {counts} against a report of five")
    shutil.copy(DRC_CASE, reports["drc"])
    route_log(reports["log"], *counts)
    status, figures, _ = run(reports)
    assert status != 0
    assert not figures


@pytest.mark.parametrize("text", [
    "cells: 48\ncell_area_um2: 565.54\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    "cells: 48\ncell_area_um2: 565.54\n",
    "[INFO ANT-0002] Found 0 net violations.\ncells: 0\ncell_area_um2: 0.00\n",
    "[INFO ANT-0002] Found 0 net violations.\ncells: 48\n",
])
def test_garbled_checks_fail(reports, text):
    print(f"garbled checks log {text!r}")
    reports["checks"].write_text(text)
    status, figures, _ = run(reports)
    assert status != 0
    assert not figures


def test_flow_script_without_flow_prints_no_figure(tmp_path):
    print("flow script with an empty FLOW_HOME")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "none"), PDK_ROOT=os.environ.get("PDK_ROOT", "/"))
    result = subprocess.run(["bash", str(ROOT / "scripts" / "tmseq_flow.sh"), str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout
