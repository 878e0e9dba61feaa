import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "rtl", "spice_netlist.py")

# port orders unlike the connection order that yosys writes
KIT = """* two cells
.subckt inv Y A VDD VSS
.ends
.subckt dff Q CLK D
+ RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "q": {"direction": "output", "bits": [3]},
    }
    return {"modules": {
        "inv": {"attributes": {"blackbox": "00000000000000000000000000000001"}, "ports": {}, "cells": {}},
        "top": {
            "attributes": {},
            "ports": ports,
            "cells": cells,
            "netnames": {
                "clk": {"hide_name": 0, "bits": [2]},
                "q": {"hide_name": 0, "bits": [3]},
                "state": {"hide_name": 0, "bits": [4, 5]},
                "$abc$7$n9": {"hide_name": 1, "bits": [6]},
            },
        },
    }}


DIVIDER = {
    "$auto$2": {"type": "dff", "connections": {"D": [6], "RESET_B": [4], "CLK": [2], "Q": [3]}},
    "$auto$1": {"type": "inv", "connections": {"A": [3], "Y": [6]}},
}


def run(tmp_path, content, kit=KIT):
    source = tmp_path / "netlist.json"
    source.write_text(content if isinstance(content, str) else json.dumps(content))
    library = tmp_path / "kit.spice"
    library.write_text(kit)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(library), str(output)],
                            capture_output=True, text=True)
    lines = output.read_text().splitlines() if output.exists() else []
    return result.returncode, [line for line in lines if not line.startswith("*")], result.stderr


def test_pins_follow_the_kit_order(tmp_path):
    code, lines, error = run(tmp_path, netlist(DIVIDER))
    assert code == 0, error
    assert lines == [
        ".subckt top clk q vddd vss",
        "x1 net6 q vddd vss inv",
        "x2 q clk net6 state_0 vddd vss dff",
        ".ends top",
    ]


def test_ports_in_both_orders(tmp_path):
    ports = {"q": {"direction": "output", "bits": [3]}, "clk": {"direction": "input", "bits": [2]}}
    code, lines, error = run(tmp_path, netlist(DIVIDER, ports))
    assert code == 0, error
    assert lines[0] == ".subckt top q clk vddd vss"


def test_two_ports_on_one_net_fail(tmp_path):
    ports = {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3]},
             "q_copy": {"direction": "output", "bits": [3]}}
    code, lines, error = run(tmp_path, netlist(DIVIDER, ports))
    assert code != 0 and "q_copy" in error


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["$auto$1"].update(type="nand9"), "nand9"),
    (lambda cells: cells["$auto$2"]["connections"].pop("RESET_B"), "RESET_B"),
    (lambda cells: cells["$auto$2"]["connections"].update(D=["0"]), "constant"),
    (lambda cells: cells["$auto$2"]["connections"].update(SET_B=[4]), "SET_B"),
])
def test_faulty_cells_fail(tmp_path, change, message):
    cells = json.loads(json.dumps(DIVIDER))
    change(cells)
    code, lines, error = run(tmp_path, netlist(cells))
    assert code != 0 and message in error
    assert lines == []


def test_garbled_input_fails(tmp_path):
    code, lines, error = run(tmp_path, json.dumps(netlist(DIVIDER))[:-40])
    assert code != 0 and lines == []


def test_empty_kit_fails(tmp_path):
    code, lines, error = run(tmp_path, netlist(DIVIDER), kit="* nothing\n")
    assert code != 0 and lines == []


def hierarchy():
    design = netlist(DIVIDER)
    design["modules"]["top"]["attributes"] = {"top": "00000000000000000000000000000001"}
    design["modules"]["top"]["cells"] = {
        "part": {"type": "child", "connections": {"a": [2], "y": [3]}},
    }
    design["modules"]["child"] = {
        "attributes": {},
        "ports": {"y": {"direction": "output", "bits": [2]}, "a": {"direction": "input", "bits": [3]}},
        "cells": {"$auto$1": {"type": "inv", "connections": {"A": [3], "Y": [2]}}},
        "netnames": {"a": {"hide_name": 0, "bits": [3]}, "y": {"hide_name": 0, "bits": [2]}},
    }
    return design


def run_switched(tmp_path, content, *switched):
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(content))
    library = tmp_path / "kit.spice"
    library.write_text(KIT)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(library), str(output), *switched],
                            capture_output=True, text=True)
    lines = output.read_text().splitlines() if output.exists() else []
    return result.returncode, [line for line in lines if not line.startswith("*")], result.stderr


def test_module_instances_follow_their_port_order(tmp_path):
    code, lines, error = run_switched(tmp_path, hierarchy())
    assert code == 0, error
    assert lines == [
        ".subckt child y a vddd vss",
        "x1 y a vddd vss inv",
        ".ends child",
        ".subckt top clk q vddd vss",
        "x1 q clk vddd vss child",
        ".ends top",
    ]


def test_switched_instance_gets_its_own_supply(tmp_path):
    code, lines, error = run_switched(tmp_path, hierarchy(), "part=vddd_part")
    assert code == 0, error
    assert lines[3:] == [
        ".subckt top clk q vddd vddd_part vss",
        "x1 q clk vddd_part vss child",
        ".ends top",
    ]
    assert lines[:3] == [".subckt child y a vddd vss", "x1 y a vddd vss inv", ".ends child"]


@pytest.mark.parametrize("switched, message", [
    ("nopart=vddd_part", "nopart"),
    ("part", "INSTANCE=SUPPLY"),
    ("part=vss", "vss"),
    ("part=vddd part", "vddd part"),
])
def test_faulty_switched_supplies_fail(tmp_path, switched, message):
    code, lines, error = run_switched(tmp_path, hierarchy(), switched)
    assert code != 0 and message in error
    assert lines == []


def test_two_modules_without_a_top_fail(tmp_path):
    design = hierarchy()
    design["modules"]["top"]["attributes"] = {}
    code, lines, error = run_switched(tmp_path, design)
    assert code != 0 and "top" in error
    assert lines == []
