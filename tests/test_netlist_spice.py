"""Tests of the gate netlist to SPICE converter"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# a kit with its supply pins between the signals, as the real one has them
KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells, ports=None, netnames=None):
    """A Yosys JSON design: top module 'seq' and the kit's blackboxes."""
    ports = ports or {
        "CLK": {"direction": "input", "bits": [2]},
        "RST_N": {"direction": "input", "bits": [3]},
        "Q": {"direction": "output", "bits": [4]},
    }
    netnames = netnames or {
        "CLK": {"hide_name": 0, "bits": [2]},
        "RST_N": {"hide_name": 0, "bits": [3]},
        "Q": {"hide_name": 0, "bits": [4]},
        "state[1]": {"hide_name": 0, "bits": [5]},
        "$abc$12": {"hide_name": 1, "bits": [6]},
    }
    boxes = {
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}},
        "sky130_fd_sc_hd__inv_1": {"ports": {"A": {"direction": "input", "bits": [2]},
                                             "Y": {"direction": "output", "bits": [3]}}},
    }
    return {"modules": {"seq": {"ports": ports, "cells": cells, "netnames": netnames}, **boxes}}


FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1",
        "connections": {"CLK": [2], "D": [6], "RESET_B": [3], "Q": [5]}}
INVERTER = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [4]}}
TIE = {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output"}, "connections": {"HI": [6]}}


def convert(tmp_path, netlist, kit=KIT):
    netlist_path = tmp_path / "seq.json"
    if isinstance(netlist, str):
        netlist_path.write_text(netlist)
    elif netlist is not None:
        netlist_path.write_text(json.dumps(netlist))
    kit_path = tmp_path / "kit.spice"
    if kit is not None:
        kit_path.write_text(kit)
    output = tmp_path / "seq.sp"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist_spice.py"), str(netlist_path),
                             str(kit_path), str(output), "--top", "seq", "--source", "rtl/seq.sv"],
                            capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    text = output.read_text() if output.exists() else ""
    return result.returncode, text, result.stderr


def test_known_netlist(tmp_path):
    print("a tie cell, a flop and an inverter, with the kit's pin order and supplies")
    code, text, _ = convert(tmp_path, design({"u2": INVERTER, "u10": TIE, "u1": FLOP}))
    assert code == 0
    lines = text.splitlines()
    assert lines[0].startswith("* seq: gate netlist of rtl/seq.sv")
    assert "Generated" in lines[1] and "Do not edit" in lines[1]
    assert lines[2:] == [
        ".subckt seq CLK RST_N Q VDD VSS",
        "xu1 CLK net6 RST_N VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1",
        "xu2 state_1 VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1",
        "xu10 VSS VSS VDD VDD net6 u10_LO sky130_fd_sc_hd__conb_1",
        ".ends",
    ]


def test_bus_port(tmp_path):
    print("a two-bit output port becomes two numbered pins")
    ports = {"CLK": {"direction": "input", "bits": [2]}, "RST_N": {"direction": "input", "bits": [3]},
             "Q": {"direction": "output", "bits": [4, 5]}}
    flop = dict(FLOP, connections={"CLK": [2], "D": [4], "RESET_B": [3], "Q": [5]})
    inverter = dict(INVERTER, connections={"A": [5], "Y": [4]})
    code, text, _ = convert(tmp_path, design({"u1": flop, "u2": inverter}, ports=ports, netnames={}))
    assert code == 0
    assert ".subckt seq CLK RST_N Q_0 Q_1 VDD VSS" in text
    assert "xu1 CLK Q_0 RST_N VSS VSS VDD VDD Q_1 sky130_fd_sc_hd__dfrtp_1" in text


@pytest.mark.skipif(not KIT_SPICE.is_file(), reason="the kit's SPICE is not installed")
def test_real_kit_order(tmp_path):
    print("the flop's pins in the order of the installed kit")
    code, text, _ = convert(tmp_path, design({"u1": FLOP, "u2": INVERTER, "u3": TIE}), kit=KIT_SPICE.read_text())
    assert code == 0
    assert "xu1 CLK net6 RST_N VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1" in text


@pytest.mark.parametrize("case, netlist, message", [
    ("garbled JSON", '{"modules": {"seq": ', "not Yosys JSON"),
    ("no such top", {"modules": {"other": {}}}, "no module seq"),
    ("empty module", design({}), "no cells"),
    ("cell not in the kit", design({"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {}}}), "does not have"),
    ("constant input", design({"u1": dict(FLOP, connections={"CLK": [2], "D": ["1"], "RESET_B": [3], "Q": [5]}),
                               "u2": INVERTER}), "constant"),
    ("open input", design({"u1": dict(FLOP, connections={"CLK": [2], "RESET_B": [3], "Q": [5]}),
                           "u2": INVERTER}), "not connected"),
    ("pin the kit lacks", design({"u1": dict(FLOP, connections={"CLK": [2], "D": [6], "RESET_B": [3], "Q": [5],
                                                                 "SET_B": [3]}), "u2": INVERTER, "u3": TIE}), "lacks"),
    ("two ports on one net", design({"u1": FLOP, "u2": INVERTER, "u3": TIE},
                                    ports={"CLK": {"direction": "input", "bits": [2]},
                                           "RST_N": {"direction": "input", "bits": [3]},
                                           "Q": {"direction": "output", "bits": [2]}}), "shares its net"),
    ("missing netlist", None, "cannot read the netlist"),
])
def test_bad_netlist(tmp_path, case, netlist, message):
    print(f"{case} must fail")
    code, text, error = convert(tmp_path, netlist)
    assert code != 0
    assert message in error
    assert text == ""


@pytest.mark.parametrize("case, kit, message", [
    ("missing kit", None, "cannot read the kit"),
    ("kit with no subcircuit", "* nothing here\n", "no subcircuit"),
])
def test_bad_kit(tmp_path, case, kit, message):
    print(f"{case} must fail")
    code, _, error = convert(tmp_path, design({"u1": FLOP, "u2": INVERTER, "u3": TIE}), kit=kit)
    assert code != 0
    assert message in error
