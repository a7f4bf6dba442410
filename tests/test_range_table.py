"""Tests of the sweep's table of points"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import range_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
thd_range,tt amp=100u,23.6,%,schematic
thd_range,tt amp=2m,1.4,%,schematic
thd_range,ff_hot_low amp=2m,3.9,%,schematic
thd_range,ff_hot_low amp=300u,4.0,%,schematic
thd_2m_aim,ff_hot_low amp=2m,3.9,%,schematic
regulated,tt amp=100u,1,count,schematic
regulated,tt amp=2m,1,count,schematic
regulated,ff_hot_low amp=300u,0,count,schematic
regulated,ff_hot_low amp=2m,1,count,schematic
"""


def run(tmp_path, text, *options):
    path = tmp_path / "values.csv"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "range_table.py"), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def test_table_orders_points_and_names_misses(tmp_path):
    result = run(tmp_path, VALUES, "--param", "amp", "--column", "thd_range", "--column", "regulated",
                 "--aim", "thd_range<=5", "--aim", "thd_2m_aim<=3", "--aim", "regulated>=1")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    rows = [line for line in lines if line.startswith("| tt") or line.startswith("| ff")]
    # corners in the order met, amplitudes rising by value (100u before 300u before 2m)
    assert [line.split("|")[1:3] for line in rows] == [
        [" tt ", " 100u "], [" tt ", " 300u "], [" tt ", " 2m "],
        [" ff_hot_low ", " 100u "], [" ff_hot_low ", " 300u "], [" ff_hot_low ", " 2m "]]
    misses = [line for line in lines if line.startswith("- ")]
    assert misses == [
        "- tt amp=100u: thd_range 23.6 % over 5",
        "- tt amp=300u: thd_range: no value; regulated: no value",
        "- ff_hot_low amp=100u: thd_range: no value; regulated: no value",
        "- ff_hot_low amp=300u: regulated 0 count under 1",
        "- ff_hot_low amp=2m: thd_2m_aim 3.9 % over 3",
    ]
    assert "5 points miss an aim" in result.stdout


def test_every_point_met(tmp_path):
    text = "row,where,value,unit,netlist\nthd_range,tt amp=1m,1.0,%,schematic\n"
    result = run(tmp_path, text, "--param", "amp", "--column", "thd_range", "--aim", "thd_range:5")
    assert result.returncode == 0
    assert "Every point meets its aims (thd_range at most 5)" in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "range_table.py"), str(tmp_path / "none.csv"),
                             "--param", "amp", "--column", "thd_range"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_no_wanted_row_fails(tmp_path):
    result = run(tmp_path, VALUES, "--param", "amp", "--column", "power")
    assert result.returncode == 1
    assert "none of the rows" in result.stderr


def test_bad_value_fails(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\nthd_range,tt amp=1m,nope,%,schematic\n",
                 "--param", "amp", "--column", "thd_range")
    assert result.returncode == 1
    assert "not a number" in result.stderr


@pytest.mark.parametrize("text, expected", [
    ("thd<=5", ("thd", "<=", 5.0)), ("thd:5", ("thd", "<=", 5.0)), ("regulated>=1", ("regulated", ">=", 1.0))])
def test_parse_aim(text, expected):
    assert range_table.parse_aim(text) == expected


@pytest.mark.parametrize("text", ["thd", "<=5", "thd<=x", "thd:"])
def test_parse_aim_refuses(text):
    with pytest.raises(ValueError):
        range_table.parse_aim(text)


def test_split_where():
    assert range_table.split_where("ss_hot amp=100u", "amp") == ("ss_hot", "100u")
    assert range_table.split_where("ss_hot sample 3", "amp") == ("ss_hot", None)
