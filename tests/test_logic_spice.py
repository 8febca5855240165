import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_spice  # noqa: E402

KIT = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def design(ports, netnames, cells):
    return {"modules": {"gain_ctrl": {"ports": ports, "netnames": netnames, "cells": cells}}}


def flop(clock, data, reset, output):
    return {"type": "sky130_fd_sc_hd__dfrtp_1",
            "connections": {"CLK": [clock], "D": [data], "RESET_B": [reset], "Q": [output]}}


def write(tmp_path, contents):
    netlist = tmp_path / "gain_ctrl.json"
    netlist.write_text(json.dumps(contents))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return logic_spice.write(netlist, kit, "gain_ctrl")


def test_port_keeps_its_name_on_a_merged_register(tmp_path):
    ports = {"phi1": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "gain": {"direction": "input", "bits": [4]}, "x8": {"direction": "output", "bits": [5]}}
    netnames = {"phi1": {"bits": [2]}, "rst_n": {"bits": [3]}, "gain": {"bits": [4]},
                "x8": {"bits": [5]}, "gain_sync": {"bits": [6, 5]}}
    cells = {"first": flop(2, 4, 3, 6), "second": flop(2, 6, 3, 5)}
    text = write(tmp_path, design(ports, netnames, cells))
    assert ".subckt gain_ctrl phi1 rst_n gain x8 vdd vss" in text
    assert "x1 phi1 gain_sync_0 rst_n vss vss vdd vdd x8 sky130_fd_sc_hd__dfrtp_1" in text
    assert "gain_sync_1" not in text


def test_two_ports_on_one_net_fail(tmp_path):
    ports = {"phi1": {"direction": "input", "bits": [2]}, "x8": {"direction": "output", "bits": [5]},
             "range": {"direction": "output", "bits": [5]}}
    netnames = {"phi1": {"bits": [2]}, "x8": {"bits": [5]}, "range": {"bits": [5]}}
    cells = {"only": flop(2, 2, 2, 5)}
    with pytest.raises(logic_spice.NetlistError, match="shares its net"):
        write(tmp_path, design(ports, netnames, cells))
