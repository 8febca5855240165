"""benches/coupling.py against a netlist of known couplings, and against bad input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "coupling.py"
CASE = ROOT / "tests" / "cases" / "coupling_ota.spice"

sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402


def run(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(number) for name, number in figures.items()}, done.stderr


def test_known_couplings_in_both_node_orders():
    code, figures, _ = run(CASE)
    assert code == 0
    # 0.1 fF and 0.15 fF written in opposite node orders add up, and the other cell's 9 fF is not read
    assert figures["vinn_voutp_ff"] == pytest.approx(0.25)
    assert figures["vinp_voutn_ff"] == pytest.approx(0.2)
    assert figures["vinp_voutp_ff"] == pytest.approx(0.05)
    assert figures["vinn_voutn_ff"] == 0
    assert figures["own_ff"] == pytest.approx(0.25)
    assert figures["cross_ff"] == pytest.approx(0.05)


def test_worst_own_pair_on_either_side(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(CASE.read_text().replace("2.0e-16", "4.0e-16"))
    code, figures, _ = run(swapped)
    assert code == 0
    assert figures["own_ff"] == pytest.approx(0.4)


def test_units():
    assert coupling.value("2.5f") == pytest.approx(2.5e-15)
    assert coupling.value("2.5fF") == pytest.approx(2.5e-15)
    assert coupling.value("1e-15") == pytest.approx(1e-15)


@pytest.mark.parametrize("change", [
    ("Cw1 voutp vinn 0.15f", "Cw1 voutp vinn fifteen"),
    ("Cw1 voutp vinn 0.15f", "Cw1 voutp vinn"),
    (".subckt ota_core", ".subckt ota_other"),
    (".subckt ota_core vinp vinn", ".subckt ota_core vinp vin"),
])
def test_garbled_netlists_fail(tmp_path, change):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(*change))
    code, figures, error = run(bad)
    assert code != 0 and not figures and "coupling:" in error


def test_schematic_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in CASE.read_text().splitlines()
                              if not line.startswith(("Cw", "+"))))
    code, figures, error = run(bare)
    assert code != 0 and not figures and "no capacitor" in error


def test_missing_file_fails(tmp_path):
    code, figures, _ = run(tmp_path / "none.spice")
    assert code != 0 and not figures
