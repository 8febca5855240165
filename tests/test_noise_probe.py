import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "ktc_probe.sp"
BOLTZMANN = 1.380649e-23


def run_case(tmp_path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = tmp_path / "ktc_probe.sp"
    deck.write_text(CASE.read_text().replace("/opt/pdk", kit))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+_uv) = ([-+0-9.eE]+)$", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_onoise_total_is_rms_kt_over_c(tmp_path):
    figures = run_case(tmp_path)
    expected = 1e6 * math.sqrt(BOLTZMANN * 398.15 / 2e-12)
    assert figures["resistor_uv"] == pytest.approx(expected, rel=0.01)


def test_mos_switch_noise_near_kt_over_c(tmp_path):
    # the kit's model gives a switch about 0.8 of kT/C in power at 125 C
    figures = run_case(tmp_path)
    expected = 1e6 * math.sqrt(BOLTZMANN * 398.15 / 2e-12)
    assert 0.85 * expected < figures["mos_uv"] < 1.05 * expected
