"""The offset benches against a known source in series with vinp, and without their OTA."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lugsca.toml"
EXTRA = ROOT / "diag" / "lugsca_extra.toml"
GROUPS = ("pair_mv", "sources_mv", "sinks_mv", "cascodes_mv")
SPLIT = ("offset_mv", *GROUPS, "rest_mv")


def run(config, out, *extra, bench="offset", fails=False):
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt",
                           "--samples", "0", "--out", str(out), *extra],
                          capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert (done.returncode != 0) == fails, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def figures(stdout, vos, names=("offset_mv",), bench="offset"):
    line = re.search(rf"^{bench} tt vos_test={vos}: (.*)$", stdout, re.M)
    assert line, stdout[-2000:]
    found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1)))
    assert set(names) <= set(found), line.group(1)
    return {name: float(found[name]) for name in names}


def test_known_offsets_of_both_signs(tmp_path):
    # without mismatch the OTA has no offset of its own, so the bench must read back the
    # planted source with its sign
    stdout = run(CONFIG, tmp_path / "out", "--at", "vos_test=2e-3,-3e-3")
    assert figures(stdout, "0.002")["offset_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures(stdout, "-0.003")["offset_mv"] == pytest.approx(-3.0, rel=0.01)


def test_split_gives_a_planted_offset_to_no_group(tmp_path):
    # the split runs on the schematic alone; a planted source is no device's mismatch, so all
    # of it must be left in rest_mv
    stdout = run(EXTRA, tmp_path / "out", "--schematic", "--at", "vos_test=2e-3,-3e-3",
                 bench="offset_split")
    plus = figures(stdout, "0.002", SPLIT, "offset_split")
    minus = figures(stdout, "-0.003", SPLIT, "offset_split")
    assert plus["offset_mv"] == pytest.approx(2.0, rel=0.01)
    assert minus["offset_mv"] == pytest.approx(-3.0, rel=0.01)
    for each in (plus, minus):
        for group in GROUPS:
            assert abs(each[group]) < 0.01
        assert each["rest_mv"] == pytest.approx(each["offset_mv"], abs=0.01)


def test_missing_ota_gives_no_figure(tmp_path):
    # the deck without the OTA's subcircuit must fail the run, not print an offset
    deck = tmp_path / "offset_cut.sp"
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert "\n.include spice/ota.spice\n" in text
    deck.write_text(text.replace("\n.include spice/ota.spice\n", "\n"))
    config = tmp_path / "cut.toml"
    source = CONFIG.read_text()
    source = source.replace('include = "signoff/lugsca.limits.toml"',
                            f'include = "{ROOT / "signoff" / "lugsca.limits.toml"}"')
    source = source.replace('deck = "benches/offset.sp"', f'deck = "{deck}"')
    config.write_text(source)
    stdout = run(config, tmp_path / "out", fails=True)
    assert re.search(r"^offset tt: .*(failed|[Ee]rror)", stdout, re.M), stdout[-2000:]
    assert "offset_mv=" not in stdout
