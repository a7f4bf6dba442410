"""Tests of the core's layout script"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {"IN", "GATE", "TIA_OUT", "ITEST", "INJ_EN", "VCAS", "VCTL", "IBG", "IBI", "VDD", "VSS"}


def draw(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_every_port_is_labelled_on_a_pin_layer(tmp_path):
    print("drawing the core")
    gds = tmp_path / "tia_core.gds"
    result = draw(gds)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "tia_core"
    labels = {}
    for datatype_layer in (68, 69, 70, 71):
        index = layout.find_layer(datatype_layer, 16)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = datatype_layer
    print(f"labels: {sorted(labels)}")
    assert set(labels) == PORTS
    assert not list(tmp_path.glob("*.part"))


def drawn(tmp_path):
    gds = tmp_path / "tia_core.gds"
    assert draw(gds).returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_every_vertex_is_on_the_grid(tmp_path):
    print("checking the 5 nm grid")
    layout, top = drawn(tmp_path)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


def test_missing_folder_fails(tmp_path):
    print("drawing into a folder that does not exist")
    result = draw(tmp_path / "absent" / "tia_core.gds")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no folder" in result.stderr
    assert not (tmp_path / "absent").exists()


def test_the_mim_covers_no_device(tmp_path):
    print("checking that the decoupling MIM stands over no diffusion or poly")
    layout, top = drawn(tmp_path)

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    plate = region(89, 44)
    assert not plate.is_empty()
    devices = region(65, 20) + region(65, 44) + region(66, 20)
    overlap = plate & devices
    print(f"MIM {plate.bbox()}, overlap {overlap.area()} dbu2")
    assert overlap.is_empty()


def test_implants_enclose_diffusion_and_tap(tmp_path):
    print("checking that psdm and nsdm enclose the diffusion and tap under them by 0.125 um")
    layout, top = drawn(tmp_path)

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    active = region(65, 20) + region(65, 44)
    for name, implant in (("psdm", region(94, 20)), ("nsdm", region(93, 44))):
        short = (active & implant).enclosed_check(implant, 125)
        places = [str(pair.first.bbox().center().to_dtype(layout.dbu)) for pair in short.each()]
        print(f"{name}: {short.count()} short of 0.125 um {places}")
        assert short.is_empty(), places
    assert (active - region(94, 20) - region(93, 44)).is_empty()


def test_a_device_origin_off_the_grid_stops_the_script():
    print("drawing a tap ring from an origin 2.5 nm off the grid, then from one on it")
    spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    drawing = core.Drawing("ring")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        core.ring(drawing, 0.0, 0.0, 5.0, 16.1525, "ptap")
    core.ring(drawing, 0.0, 0.0, 5.0, 16.15, "ptap")
