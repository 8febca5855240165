import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import chop_record  # noqa: E402

OUTPUT = 0.75
OFFSET = 0.04
NOISE = 0.8e-3


def write_record(path, outputs, signs):
    lines = ["vout sign"] + [f"{output:.12f} {sign}" for output, sign in zip(outputs, signs)]
    path.write_text("\n".join(lines) + "\n")


def synthetic(samples, chopped, seed=3, drift=None):
    """Outputs of the stage with a fixed offset, white noise and an optional slow drift, whose
    signal follows the sign while the rest does not."""
    random = numpy.random.default_rng(seed)
    signs = numpy.arange(samples) % 2 if chopped else numpy.zeros(samples, dtype=int)
    outputs = (1 - 2 * signs) * OUTPUT + OFFSET + NOISE * random.standard_normal(samples)
    if drift is not None:
        outputs = outputs + drift
    return outputs, signs


# reading

def test_plain_record_gives_its_offset_and_noise_back(tmp_path):
    write_record(tmp_path / "plain.txt", *synthetic(4096, False))
    results = chop_record.read_record(str(tmp_path / "plain.txt"), 4096, False)
    assert chop_record.residual_offset_uv(results, OUTPUT) == pytest.approx(OFFSET / 8 * 1e6, abs=5)
    assert chop_record.averaged_rms_uv(results, 1) == pytest.approx(NOISE / 8 * 1e6, rel=0.05)
    assert chop_record.averaged_rms_uv(results, 16) == pytest.approx(NOISE / 8 * 1e6 / 4, rel=0.15)


def test_chopped_record_cancels_the_offset(tmp_path):
    write_record(tmp_path / "chopped.txt", *synthetic(4096, True))
    results = chop_record.read_record(str(tmp_path / "chopped.txt"), 4096, True)
    assert results.mean() == pytest.approx(OUTPUT, abs=5e-5)
    assert abs(chop_record.residual_offset_uv(results, OUTPUT)) < 5
    assert chop_record.averaged_rms_uv(results, 2) == pytest.approx(
        NOISE / 8 * 1e6 / numpy.sqrt(2), rel=0.1)


def test_chopped_mean_loses_a_slow_drift_that_the_plain_one_keeps(tmp_path):
    drift = 2e-3 * numpy.sin(2 * numpy.pi * numpy.arange(4096) / 4096 * 3)
    for chopped in (False, True):
        write_record(tmp_path / "record.txt", *synthetic(4096, chopped, drift=drift))
        results = chop_record.read_record(str(tmp_path / "record.txt"), 4096, chopped)
        rms = chop_record.averaged_rms_uv(results, 256)
        if chopped:
            assert rms < NOISE / 8 * 1e6 / 16 * 1.5
        else:
            assert rms > 100


def test_dechopping_uses_the_sign_column(tmp_path):
    write_record(tmp_path / "record.txt", [0.8, -0.7, 0.8, -0.7], [0, 1, 0, 1])
    assert list(chop_record.read_record(str(tmp_path / "record.txt"), 4, True)) == [
        0.8, 0.7, 0.8, 0.7]


def test_bad_records_fail(tmp_path):
    outputs, signs = synthetic(64, True)
    path = tmp_path / "record.txt"
    write_record(path, outputs, signs)
    text = path.read_text()
    lines = text.splitlines()
    broken = {
        "truncated": "\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n",
        "garbled": text.replace(lines[5].split()[0], "0.7x3", 1),
        "sign of 2": "\n".join(lines[:-1] + [lines[-1].split()[0] + " 2"]) + "\n",
        "not finite": "\n".join(lines[:-1] + ["nan 1"]) + "\n",
        "no header": "\n".join(lines[1:]) + "\n",
        "empty": "",
    }
    for name, content in broken.items():
        path.write_text(content)
        with pytest.raises(chop_record.RecordError):
            chop_record.read_record(str(path), 64, True)
    with pytest.raises(chop_record.RecordError):
        chop_record.read_record(str(tmp_path / "none.txt"), 64, True)


def test_short_records_fail(tmp_path):
    write_record(tmp_path / "record.txt", *synthetic(64, True))
    with pytest.raises(chop_record.RecordError, match="64 conversions, not 4096"):
        chop_record.read_record(str(tmp_path / "record.txt"), 4096, True)


def test_signs_must_follow_the_mode(tmp_path):
    outputs, signs = synthetic(64, True)
    write_record(tmp_path / "record.txt", outputs, signs)
    with pytest.raises(chop_record.RecordError, match="sign 1"):
        chop_record.read_record(str(tmp_path / "record.txt"), 64, False)
    write_record(tmp_path / "record.txt", outputs, 1 - signs)
    with pytest.raises(chop_record.RecordError, match="sign 1"):
        chop_record.read_record(str(tmp_path / "record.txt"), 64, True)
    write_record(tmp_path / "record.txt", outputs, numpy.zeros(64, dtype=int))
    with pytest.raises(chop_record.RecordError, match="sign 0"):
        chop_record.read_record(str(tmp_path / "record.txt"), 64, True)


# averaging

def test_averaging_counts():
    assert chop_record.averaging_counts(4096, False) == [2 ** power for power in range(11)]
    assert chop_record.averaging_counts(4096, True) == [2 ** power for power in range(1, 11)]
    with pytest.raises(chop_record.RecordError):
        chop_record.averaging_counts(6, True)
    with pytest.raises(chop_record.RecordError):
        chop_record.averaged_rms_uv(numpy.zeros(100), 64)


def test_table_lists_both_modes():
    plain, _ = synthetic(64, False)
    chopped, signs = synthetic(64, True)
    found = chop_record.summary(plain, chopped * (1 - 2 * signs), OUTPUT)
    text = chop_record.table(found, "python3 scripts/chop_record.py --samples 64", 5, OUTPUT)
    lines = text.splitlines()
    assert lines[0] == "# python3 scripts/chop_record.py --samples 64 (seed 5)"
    assert lines[4].split()[0] == "1" and lines[4].split()[2] == "-"
    assert [line.split()[0] for line in lines[4:]] == ["1", "2", "4", "8", "16"]


# the model in Icarus

def test_short_records_of_the_model(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    plot = tmp_path / "plot.png"
    arguments = ["--samples", "64", "--folder", str(tmp_path), "--plot", str(plot), "--seed", "2"]
    assert chop_record.main(arguments) == 0
    lines = (tmp_path / "record.txt").read_text().splitlines()
    assert lines[0].startswith("# python3 scripts/chop_record.py --samples 64")
    assert lines[0].endswith("(seed 2)")
    words = lines[2].replace(",", " ").split()
    plain = float(words[words.index("plain") + 1])
    chopped = float(words[words.index("chopped") + 1])
    # the model's beta is 0.1, so the output offset is ten times the ota's
    assert plain == pytest.approx(chop_record.OFFSET_UV * 10 / 8, abs=100)
    assert abs(chopped) < 50
    assert plot.stat().st_size > 1000


def test_model_records_fail_on_a_bad_parameter_file(tmp_path):
    (tmp_path / "params.txt").write_text("gain_db 100\n")
    arguments = ["--samples", "64", "--folder", str(tmp_path), "--plot", str(tmp_path / "plot.png"),
                 "--params", str(tmp_path / "params.txt")]
    assert chop_record.main(arguments) == 1
    assert chop_record.main(arguments[:-1] + [str(tmp_path / "none.txt")]) == 1
    assert not (tmp_path / "plot.png").exists()


def test_model_records_take_a_parameter_file_on_a_long_path(tmp_path):
    folder = tmp_path / ("parameters_of_another_corner_" * 3)
    folder.mkdir()
    shutil.copy(os.path.join(ROOT, "tests", "cases", "model_params.txt"), folder / "params.txt")
    assert len(str(folder / "params.txt")) > 64
    arguments = ["--samples", "16", "--folder", str(tmp_path / "run"), "--plot",
                 str(tmp_path / "plot.png"), "--params", str(folder / "params.txt")]
    assert chop_record.main(arguments) == 0
    assert (tmp_path / "run" / "model_params.txt").read_text() == (folder / "params.txt").read_text()
