import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return str(path)


def test_least_typical_greatest_in_either_order(tmp_path):
    for order in ("tt,105,dB,x\nss_hot,101,dB,x\nff_cold,110,dB,x\n",
                  "ff_cold,110,dB,x\nss_hot,101,dB,x\ntt,105,dB,x\n"):
        values = datasheet_table.read(write(tmp_path, "a.csv", "".join(
            f"ota_gain,{line}\n" for line in order.strip().splitlines())))
        assert datasheet_table.cell(values["ota_gain"]) == "101 / 105 / 110"


def test_typical_takes_the_worst_case_at_tt(tmp_path):
    values = datasheet_table.read(write(tmp_path, "a.csv",
                                        "startup,tt ramp_us=0,0.05,us,x\n"
                                        "startup,tt ramp_us=100,0.02,us,x\n"
                                        "startup,ss_cold ramp_us=0,0.06,us,x\n"))
    assert datasheet_table.cell(values["startup"]) == "0.02 / 0.05 / 0.06"


def test_a_spread_at_tt_alone_is_a_range(tmp_path):
    values = datasheet_table.read(write(tmp_path, "a.csv",
                                        "gain_error_x8,\"tt, 3sigma of 30 samples\",-0.104,%,x\n"
                                        "gain_error_x8,\"tt, 3sigma of 30 samples\",0.092,%,x\n"))
    assert datasheet_table.cell(values["gain_error_x8"]) == "-0.104 to +0.092"


def test_missing_and_garbled(tmp_path):
    assert datasheet_table.cell([]) == "-"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read(write(tmp_path, "b.csv", "ota_gain,tt,abc,dB,x\n"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read(str(tmp_path / "none.csv"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read(write(tmp_path, "c.csv", ""))
