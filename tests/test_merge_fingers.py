"""scripts/merge_fingers.py against fingers of known size, and against bad input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def run(path, tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), str(out)],
                          capture_output=True, text=True)
    return done, (out.read_text() if out.exists() else "")


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XF"):
            params = dict(word.split("=") for word in words[6:])
            params = {name: float(value) for name, value in params.items()}
            found[(*words[1:6], params["l"])] = params
    return found


def test_fingers_in_both_orientations_merge(tmp_path):
    done, text = run(CASE, tmp_path)
    assert done.returncode == 0, done.stderr
    found = devices(text)
    # X0 and X1 are one device written with drain and source in opposite orders
    merged = found[("a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", 0.5)]
    assert merged["w"] == pytest.approx(4) and merged["nf"] == 2 and merged["l"] == 0.5
    assert merged["ad"] == pytest.approx(2) and merged["pd"] == pytest.approx(8)
    assert merged["as"] == pytest.approx(5) and merged["ps"] == pytest.approx(14)
    # another drain, or another length, is another device
    assert found[("b", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", 0.5)]["nf"] == 1
    assert found[("b", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", 1.0)]["nf"] == 1
    assert len(found) == 4
    # a dummy with every diffusion on one net shares its sums evenly
    dummy = found[("a", "a", "a", "vdd", "sky130_fd_pr__pfet_01v8_lvt", 0.5)]
    assert dummy["ad"] == pytest.approx(3) and dummy["as"] == pytest.approx(3)
    # other elements are copied as they are
    assert "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=8.8" in text
    assert "C0 a b 1.5e-16" in text
    assert "5 fingers, 4 devices" in text


@pytest.mark.parametrize("change", [
    ("w=2 l=1", "w=two l=1"),
    ("w=2 l=1", "l=1"),
    ("w=2 l=1", "w=2 l=1 nf=2"),
    ("ad=5 pd=10", "ad=5 10"),
])
def test_garbled_devices_fail(tmp_path, change):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(*change))
    done, text = run(bad, tmp_path)
    assert done.returncode != 0 and "merge_fingers:" in done.stderr and not text


def test_netlist_without_transistors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in CASE.read_text().splitlines()
                              if "fet" not in line))
    done, text = run(bare, tmp_path)
    assert done.returncode != 0 and "no MOS device" in done.stderr


def test_missing_file_fails(tmp_path):
    done, text = run(tmp_path / "none.spice", tmp_path)
    assert done.returncode != 0 and not text
