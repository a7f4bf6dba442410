"""Tests of the Icarus testbench runner"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import icarus_run  # noqa: E402

FINISH = "bench.sv:9: $finish called at 100000 (1ps)"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.mark.parametrize("count", [0, 3, 207])
def test_reads_count(count):
    print(f"a log that ends with failures = {count}")
    log = f"case: one\nFAIL at 5.0 ns: something\nfailures = {count}\n{FINISH}\n"
    assert icarus_run.read_figure(log, "failures") == count


def test_reads_only_its_own_figure():
    print("a longer name that starts with the figure's is not the figure")
    log = f"failures_rtl = 4\nfailures = 1\n{FINISH}\n"
    assert icarus_run.read_figure(log, "failures") == 1


@pytest.mark.parametrize("case, log, message", [
    ("no figure", f"case: one\n{FINISH}\n", "printed no failures"),
    ("empty log", "", "printed no failures"),
    ("no $finish", "failures = 0\n", "never reached"),
    ("figure after $finish", f"{FINISH}\nfailures = 0\n", r"after \$finish"),
    ("negative", f"failures = -1\n{FINISH}\n", "not a count"),
    ("not a number", f"failures = x\n{FINISH}\n", "not a count"),
    ("fraction", f"failures = 0.5\n{FINISH}\n", "not a count"),
    ("twice", f"failures = 0\nfailures = 0\n{FINISH}\n", "2 times"),
])
def test_bad_log(case, log, message):
    print(f"{case} must fail")
    with pytest.raises(icarus_run.RunError, match=message):
        icarus_run.read_figure(log, "failures")


def bench(tmp_path, body):
    path = tmp_path / "bench.sv"
    path.write_text("`timescale 1ns / 1ps\nmodule bench;\n" + body + "\nendmodule\n")
    design = tmp_path / "design.sv"
    design.write_text("module inverter(input logic a, output logic y);\n  assign y = !a;\nendmodule\n")
    return design, path


def run(tmp_path, design, path, figure="failures"):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "icarus_run.py"), "bench", "--figure", figure,
                             "--rtl", str(design), "--bench-files", str(path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    return result


@needs_icarus
def test_runs_a_bench(tmp_path):
    print("a bench that checks an inverter and prints its count")
    design, path = bench(tmp_path, """
    logic a; wire y; int failures = 0;
    inverter dut(.a(a), .y(y));
    initial begin
        a = 0; #1 if (y !== 1) failures++;
        a = 1; #1 if (y !== 1) failures++;
        $display("failures = %0d", failures);
        $finish;
    end""")
    result = run(tmp_path, design, path)
    assert result.returncode == 0
    assert "failures = 1" in result.stdout.splitlines()


@needs_icarus
@pytest.mark.parametrize("case, body", [
    ("ends early", "initial #5 $display(\"started\");"),
    ("fatal", "initial begin $fatal(1, \"stop\"); $display(\"failures = 0\"); $finish; end"),
    ("does not compile", "initial begin failures = ; end"),
])
def test_bad_bench(tmp_path, case, body):
    print(f"a bench that {case} must fail")
    design, path = bench(tmp_path, body)
    result = run(tmp_path, design, path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@needs_icarus
def test_missing_source(tmp_path):
    print("a missing source must fail")
    design, path = bench(tmp_path, "initial begin $display(\"failures = 0\"); $finish; end")
    result = run(tmp_path, tmp_path / "absent.sv", path)
    assert result.returncode != 0
    assert "missing source" in result.stderr
