"""Tests of the sort limits derived from the sort-read record"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sort_limits  # noqa: E402

DATASHEET = f"""# Datasheet

### Sort limits

{sort_limits.BEGIN}
stale
{sort_limits.END}

Text after.
"""


def values_csv(samples=5):
    """Two corners: 'lo' reads V0 about 1.10 V, 'hi' about 1.30 V; the read is 1% high at most."""
    lines = ["row,where,value,unit,netlist"]
    for corner, v0, itest, zt, error in (("lo", 1.10, 0.90, 3600.0, -1.0), ("hi", 1.30, 1.00, 5000.0, 1.0)):
        for k in range(samples):
            step = k - (samples - 1) / 2  # -2 .. 2: sigma of 1.58 steps for 5 samples
            lines.append(f"v0,{corner} sample {k + 1},{v0 + 0.001 * step},V,schematic")
            lines.append(f"v1,{corner} sample {k + 1},{v0 - 0.04 + 0.001 * step},V,schematic")
            lines.append(f"itest,{corner} sample {k + 1},{itest + 0.001 * step},V,schematic")
            lines.append(f"itest_inj,{corner} sample {k + 1},{itest - 0.001 + 0.001 * step},V,schematic")
            lines.append(f"zt_test,{corner} sample {k + 1},{zt + 10 * step},Ohm,schematic")
            lines.append(f"zt_ac,{corner} sample {k + 1},{zt},Ohm,schematic")
            lines.append(f"read_error,{corner} sample {k + 1},{error + 0.1 * step},%,schematic")
        lines.append(f"zt_sort,{corner},{zt},Ohm,schematic")
        lines.append(f"zt_operating,{corner} temp=-40 vdd=1.71,{zt * 0.98},Ohm,schematic")
        lines.append(f"zt_operating,{corner} temp=85 vdd=1.89,{zt * (0.95 if corner == 'lo' else 0.99)},Ohm,schematic")
    return "\n".join(lines) + "\n"


def run(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sort_limits.py"), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def test_statistics(tmp_path):
    values = sort_limits.read_values(write(tmp_path / "values.csv", values_csv()))
    stats = sort_limits.statistics(values, "v0")
    count, low, high, mean, sigma = stats["lo"]
    assert count == 5
    assert (low, high, mean) == pytest.approx((1.098, 1.102, 1.100))
    assert sigma == pytest.approx(0.001 * math.sqrt(2.5))


def test_limits_from_spread_drift_and_guard_bands(tmp_path):
    values = sort_limits.read_values(write(tmp_path / "values.csv", values_csv()))
    result, figures = sort_limits.limits(values, sigmas=4, meter_mv=2, current_pct=1, difference_pct=0.5)
    sigma = 0.001 * math.sqrt(2.5)
    # V0: 1.10 - 4 sigma - 2 mV rounded down; 1.30 + 4 sigma + 2 mV rounded up
    assert figures["v0"] == pytest.approx((1.10 - 4 * sigma, 1.30 + 4 * sigma))
    assert result["v0"] == pytest.approx((1.09, 1.31))
    assert result["itest"] == pytest.approx((0.89, 1.01))
    # the worst drift is the 'lo' die at 85 C, 1.89 V: 0.95
    ratio, where, operating, sort = figures["drift"]
    assert ratio == pytest.approx(0.95)
    assert where == "lo temp=85 vdd=1.89"
    error_high = 1.0 + 4 * 0.1 * math.sqrt(2.5)
    lower = 10 ** 3.5 / 0.95 * (1 + (error_high + 1.5) / 100)
    assert result["zt"][0] == pytest.approx(math.ceil(lower / 10) * 10)
    upper = (5000 + 4 * 10 * math.sqrt(2.5)) * 1.015
    assert result["zt"][1] == pytest.approx(math.ceil(upper / 10) * 10)


def test_datasheet_block_from_record(tmp_path):
    record = tmp_path / "sort_read.md"
    record.write_text("# Record of `make sort-read`\n\n```\nPASS\n```\n\n## values.csv\n\n```\n"
                      + values_csv() + "```\n\n## other.md\n\ntext\n")
    datasheet = write(tmp_path / "datasheet.md", DATASHEET)
    result = run(record, "--datasheet", datasheet)
    assert result.returncode == 0
    text = datasheet.read_text()
    assert "stale" not in text
    assert "| V0 (TOUT, AGC held, no step) | 1.09 V | 1.31 V |" in text
    assert "| ITEST with 100 uA forced | 0.89 V | 1.01 V |" in text
    assert "| TRDY after step 4 | high | |" in text
    assert "0.9500, at lo temp=85 vdd=1.89" in text
    assert text.endswith(f"{sort_limits.END}\n\nText after.\n")
    # a second run gives the same file
    assert run(record, "--datasheet", datasheet).returncode == 0
    assert datasheet.read_text() == text


def test_stats_table(tmp_path):
    result = run(write(tmp_path / "values.csv", values_csv()), "--stats")
    assert result.returncode == 0
    assert "| lo | 5 | 1.098 | 1.102 | 1.1 | 0.00158 |" in result.stdout
    assert "### read error against AC (%)" in result.stdout


def test_yield_note_when_good_dies_read_low(tmp_path):
    text = values_csv().replace("zt_test,lo sample 1,3580.0", "zt_test,lo sample 1,3000.0")
    datasheet = write(tmp_path / "datasheet.md", DATASHEET)
    result = run(write(tmp_path / "values.csv", text), "--datasheet", datasheet)
    assert result.returncode == 0
    assert "lies under the lower limit" in datasheet.read_text()


@pytest.mark.parametrize("text, message", [
    ("# Record\n\nno values\n", "no '## values.csv' block"),
])
def test_record_without_values_fails(tmp_path, text, message):
    result = run(write(tmp_path / "sort_read.md", text), "--stats")
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_rows_fail(tmp_path):
    text = "\n".join(line for line in values_csv().splitlines() if not line.startswith("zt_operating")) + "\n"
    datasheet = write(tmp_path / "datasheet.md", DATASHEET)
    result = run(write(tmp_path / "values.csv", text), "--datasheet", datasheet)
    assert result.returncode == 1
    assert "zt_operating" in result.stderr
    assert datasheet.read_text() == DATASHEET


def test_sampled_row_lacking_a_corner_fails(tmp_path):
    print("samples run at the typical corner only when a row lists no corners")
    text = "\n".join(line for line in values_csv().splitlines()
                     if not (line.startswith("v0,") and ",lo sample" in line)) + "\n"
    datasheet = write(tmp_path / "datasheet.md", DATASHEET)
    result = run(write(tmp_path / "values.csv", text), "--datasheet", datasheet)
    assert result.returncode == 1
    assert "row v0 has no value at lo" in result.stderr
    assert datasheet.read_text() == DATASHEET


def test_datasheet_without_markers_fails(tmp_path):
    datasheet = write(tmp_path / "datasheet.md", "# Datasheet\n")
    result = run(write(tmp_path / "values.csv", values_csv()), "--datasheet", datasheet)
    assert result.returncode == 1
    assert "needs one" in result.stderr


def write(path, text):
    path.write_text(text)
    return path
