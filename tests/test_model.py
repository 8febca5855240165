import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# block-run parsing

def test_figures_and_failures_of_a_log():
    log = "Note: x\nx8_pm_deg = 89.26\ngain_db = 1.0868e+02\nWarning: gmin stepping failed\n"
    assert model.figures_of(log, "loop") == {"x8_pm_deg": 89.26, "gain_db": 108.68}
    assert model.failures_of(log) == []
    assert model.failures_of(log + "Error: no such vector vod\n") == ["Error: no such vector vod"]
    assert model.failures_of("doAnalyses: TRAN:  Timestep too small\n")


# flicker density, from the fit in the noise bench run on a density of known shape

def fit_flicker(folder, density):
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        lines = handle.read().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("let fit_band"))
    last = next(index for index, line in enumerate(lines) if line.startswith('echo "flicker_nv_1k'))
    deck = ["flicker fit of a known density", "vload load 0 1", "rload load 0 1k", ".op",
            ".control", "let frequency = 1e3*10^(vector(148)/20)"]
    if density is not None:
        deck.append(f"let phase2_density = {density}")
    deck += lines[first:last + 1] + [".endc", ".end"]
    (folder / "fit.sp").write_text("\n".join(deck) + "\n")
    (folder / "empty.spice").write_text("")
    empty = str(folder / "empty.spice")
    found = model.run_block("noise", str(folder / "fit.sp"), ("flicker_nv_1k",),
                            str(folder / "run"), empty, empty)
    return found["flicker_nv_1k"]


@pytest.mark.parametrize("flicker, floor", ((150.0, 20.0), (60.0, 30.0)))
def test_flicker_fit_returns_a_known_density(tmp_path, flicker, floor):
    density = f"sqrt(({flicker}e-9)^2*1e3/frequency + ({floor}e-9)^2)"
    assert fit_flicker(tmp_path, density) == pytest.approx(flicker, rel=0.03)


def test_flicker_fit_of_a_flat_density_is_zero(tmp_path):
    found = fit_flicker(tmp_path, "20e-9 + 0*frequency")
    assert 0.0 <= found < 1.0


def test_flicker_fit_fails_without_a_density(tmp_path):
    with pytest.raises(model.ModelError):
        fit_flicker(tmp_path, None)
    with pytest.raises(model.ModelError):
        fit_flicker(tmp_path, "0*frequency")


# gain against swing

def sweep(a0, a2, a4, offset=2e-9, points=13, reach=1.2):
    output = numpy.linspace(-reach, reach, points)
    inputs = offset + output / a0 * (1 + a2 * output ** 2 + a4 * output ** 4)
    return output, inputs


def test_fall_of_a_known_transfer():
    output, inputs = sweep(2.7e5, -0.17, 0.69)
    a2, a4, residual = model.fit_fall(output, inputs, 2.7e5)
    assert a2 == pytest.approx(-0.17, abs=1e-6)
    assert a4 == pytest.approx(0.69, abs=1e-6)
    assert residual < 1e-12


def test_fall_keeps_its_sign_and_scale():
    output, inputs = sweep(1e5, 2.0, 0.0)
    a2, a4, _ = model.fit_fall(output[::-1], inputs[::-1], 1e5)
    assert a2 == pytest.approx(2.0, rel=1e-6)
    assert abs(a4) < 1e-6


def test_fall_needs_a_sweep_through_zero():
    output, inputs = sweep(1e5, 0.1, 0.1)
    with pytest.raises(model.ModelError):
        model.fit_fall(output[output > 0.05], inputs[output > 0.05], 1e5)
    with pytest.raises(model.ModelError):
        model.fit_fall(*sweep(1e5, 0.1, 0.1, reach=0.25), 1e5)


def test_full_scale_gain_takes_the_lower_side():
    output = numpy.linspace(-1.2, 1.2, 13)
    for low, high in ((1e4, 3e4), (3e4, 1e4)):
        inputs = numpy.where(output < 0, output / low, output / high)
        assert model.full_scale_gain(output, inputs) == pytest.approx(min(low, high), rel=1e-9)


def test_full_scale_gain_fails_on_a_falling_input():
    output = numpy.linspace(-1.2, 1.2, 13)
    with pytest.raises(model.ModelError):
        model.full_scale_gain(output, -output / 1e4)
    with pytest.raises(model.ModelError):
        model.full_scale_gain(output[output > -0.7], output[output > -0.7] / 1e4)


# loop poles

def test_closed_loop_poles_sum_and_product():
    crossover = 2 * math.pi * 20e6
    first, second = model.closed_loop_poles(20e6, 80.0)
    other = crossover / math.tan(math.radians(10.0))
    assert first + second == pytest.approx(1 / crossover, rel=1e-9)
    assert first * second == pytest.approx(1 / (crossover * other), rel=1e-9)
    assert first > second


def test_closed_loop_pole_follows_the_crossover():
    slow, _ = model.closed_loop_poles(10e6, 89.0)
    fast, _ = model.closed_loop_poles(20e6, 89.0)
    assert slow == pytest.approx(2 * fast, rel=1e-9)
    assert fast == pytest.approx(1 / (2 * math.pi * 20e6), rel=0.02)


def test_closed_loop_poles_cap_and_limits():
    assert model.closed_loop_poles(20e6, 91.0) == model.closed_loop_poles(20e6, 89.5)
    with pytest.raises(model.ModelError):
        model.closed_loop_poles(20e6, 70.0)
    with pytest.raises(model.ModelError):
        model.closed_loop_poles(-1.0, 80.0)


# agreement

def conversions(outputs, signs=(False, False, True)):
    return [{"start": 1.51e-6 + index * 5e-7, "vout": vout, "sign": sign}
            for index, (vout, sign) in enumerate(zip(outputs, signs))]


PLAN = [False, False, True]


def test_agreement_is_the_worst_difference_of_full_scale():
    transistors = conversions([0.0, 0.4, -0.4])
    for model_outputs, worst in (([0.0, 0.4016, -0.4], 0.1), ([0.0, 0.4, -0.4008], 0.05),
                                 ([0.0008, 0.4016, -0.4], 0.1), ([0.0016, 0.4008, -0.4], 0.1)):
        found, pairs = model.agreement(conversions(model_outputs), transistors, PLAN)
        assert found == pytest.approx(worst, rel=1e-6)
        assert [pair[3] for pair in pairs] == [0, 0, 1]


def test_agreement_compares_crossed_outputs_as_they_are():
    # a crossed model output of the wrong polarity is 0.8 V away, not equal
    found, _ = model.agreement(conversions([0.0, 0.4, 0.4]), conversions([0.0, 0.4, -0.4]), PLAN)
    assert found == pytest.approx(50.0, rel=1e-6)


def test_agreement_fails_on_missing_conversions():
    transistors = conversions([0.0, 0.4, -0.4])
    with pytest.raises(model.ModelError):
        model.agreement(conversions([0.0, 0.4]), transistors, PLAN)
    with pytest.raises(model.ModelError):
        model.agreement(conversions([0.0, 0.4, -0.4]), transistors, PLAN * 2)
    shifted = [{**conversion, "start": conversion["start"] + 1e-7}
               for conversion in conversions([0.0, 0.4, -0.4])]
    with pytest.raises(model.ModelError):
        model.agreement(shifted, transistors, PLAN)


def test_agreement_fails_on_signs():
    outputs = [0.0, 0.4, -0.4]
    for model_signs, transistor_signs in (((False, True, True), PLAN), (PLAN, (False, True, True)),
                                          ((False, False, False), (False, False, False))):
        with pytest.raises(model.ModelError, match="sign"):
            model.agreement(conversions(outputs, model_signs),
                            conversions(outputs, transistor_signs), PLAN)
    unsigned = [{**conversion, "sign": None} for conversion in conversions(outputs)]
    with pytest.raises(model.ModelError, match="no sign"):
        model.agreement(conversions(outputs), unsigned, PLAN)


# spectrum

def record(spurs, samples=4096, cycles=127):
    index = numpy.arange(samples)
    signal = 0.8 * numpy.sin(2 * math.pi * cycles * index / samples)
    for harmonic, level_db in spurs:
        bin_ = (harmonic * cycles) % samples
        signal += 0.8 * 10 ** (level_db / 20) * numpy.sin(2 * math.pi * bin_ * index / samples + 0.3)
    return signal


def test_sfdr_of_a_known_spur():
    assert model.sfdr_db(record([(3, -60.0)]), 127) == pytest.approx(60.0, abs=0.01)
    assert model.sfdr_db(record([(3, -60.0 + 20 * math.log10(2))]), 127) == pytest.approx(
        60.0 - 6.02, abs=0.01)


def test_sfdr_takes_the_larger_spur_in_either_order():
    assert model.sfdr_db(record([(2, -70.0), (3, -65.0)]), 127) == pytest.approx(65.0, abs=0.01)
    assert model.sfdr_db(record([(2, -65.0), (3, -70.0)]), 127) == pytest.approx(65.0, abs=0.01)


def test_sfdr_refuses_bad_records():
    with pytest.raises(model.ModelError):
        model.sfdr_db(record([]), 128)
    with pytest.raises(model.ModelError):
        model.sfdr_db(record([])[:32], 1)
    broken = record([])
    broken[10] = float("nan")
    with pytest.raises(model.ModelError):
        model.sfdr_db(broken, 127)


def test_record_reading(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("0.1\n-0.2\n0.3\n")
    assert list(model.read_record(str(path), 3)) == [0.1, -0.2, 0.3]
    with pytest.raises(model.ModelError):
        model.read_record(str(path), 4)
    path.write_text("0.1\nx\n0.3\n")
    with pytest.raises(model.ModelError):
        model.read_record(str(path), 3)
    with pytest.raises(model.ModelError):
        model.read_record(str(tmp_path / "none.txt"), 3)


# stimulus

def test_stimulus_gives_both_views_the_same_inputs():
    spice, table = model.stimulus(1.8)
    lines = table.splitlines()
    period, release, stop, supply, gain = lines[0].split()
    assert (float(period), float(release), float(supply), int(gain)) == (500.0, 370.0, 1.8, 1)
    changes = [tuple(float(word) for word in line.split()) for line in lines[1:]]
    plan = model.planned()
    assert len(changes) == len(plan) + 1
    # the first judged conversion starts on the third phi1 edge after release, at 1510 ns
    assert changes[1][0] == pytest.approx(1510 - 150 + 0.5)
    for (when, inp, inn, _), (output, _) in zip(changes[1:], plan):
        assert 8 * (inp - inn) == pytest.approx(output, abs=1e-5)
        assert (inp + inn) / 2 == pytest.approx(model.TAP_CM)
    assert float(stop) == pytest.approx(1510 + len(plan) * 500 + 10)
    assert f"{changes[2][0] - 0.5:.3f}n 0.750000" not in spice
    assert f"{changes[2][0] + 0.5:.3f}n 0.750000" in spice


def test_stimulus_ends_in_one_chopped_pair():
    spice, table = model.stimulus(1.8)
    changes = [tuple(float(word) for word in line.split()) for line in table.splitlines()[1:]]
    plan = model.planned()
    assert [crossed for _, crossed in plan].count(True) == 1
    assert plan[-2] == (model.PAIR_OUTPUT, False) and plan[-1] == (model.PAIR_OUTPUT, True)
    assert model.PAIR_OUTPUT != 0
    # chop rises once, between the phi1 edges three and two before the crossed conversion's own
    levels = [change[3] for change in changes]
    rise = levels.index(1.0)
    assert levels == [0.0] * rise + [1.0] * (len(levels) - rise)
    crossed_edge = 1510 + (len(plan) - 1) * 500
    assert crossed_edge - 3 * 500 < changes[rise][0] < crossed_edge - 2 * 500
    assert f"{changes[rise][0] - 0.5:.3f}n 0.000000 {changes[rise][0] + 0.5:.3f}n 1.800000" in spice


def test_main_needs_the_corner():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout


# the model itself, in Icarus

def run_tb(folder, bench, arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    model.run_model(str(folder), bench, arguments)


def test_model_follows_its_charge_equation(tmp_path):
    _, table = model.stimulus(1.8)
    (tmp_path / "stimulus.txt").write_text(table)
    shutil.copy(os.path.join(CASES, "model_params.txt"), tmp_path / "params.txt")
    run_tb(tmp_path, "model_tb", ["+stimulus=stimulus.txt", "+waveform=model.dat",
                                  "+model_params=params.txt", "+model_noise=0"])
    found = model.x8_conversions(measure.load(str(tmp_path / "model.dat")))
    plan = model.planned()
    assert [round(conversion["vout"], 3) for conversion in found] == [
        -output if crossed else output for output, crossed in plan]
    assert [conversion["sign"] for conversion in found] == [crossed for _, crossed in plan]
    gain = 10 ** (100.0 / 20)
    beta = 300 / (2400 + 300 + 300)
    for conversion in found:
        ideal = (-8 if conversion["sign"] else 8) * conversion["vin"]
        assert conversion["vout"] == pytest.approx(ideal / (1 + 1 / (gain * beta)), abs=2e-6)


def test_model_refuses_a_short_parameter_file(tmp_path):
    _, table = model.stimulus(1.8)
    (tmp_path / "stimulus.txt").write_text(table)
    lines = open(os.path.join(CASES, "model_params.txt")).read().splitlines()
    for dropped in ("swing_v", "flicker_nv_1k"):
        kept = [line for line in lines if line.split()[0] != dropped]
        assert len(kept) == len(lines) - 1
        (tmp_path / "params.txt").write_text("\n".join(kept) + "\n")
        with pytest.raises(model.ModelError):
            run_tb(tmp_path, "model_tb", ["+stimulus=stimulus.txt", "+waveform=model.dat",
                                          "+model_params=params.txt", "+model_noise=0"])


def test_model_refuses_a_stimulus_without_chop(tmp_path):
    _, table = model.stimulus(1.8)
    lines = table.splitlines()
    lines[2] = " ".join(lines[2].split()[:3])
    (tmp_path / "stimulus.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(os.path.join(CASES, "model_params.txt"), tmp_path / "params.txt")
    with pytest.raises(model.ModelError):
        run_tb(tmp_path, "model_tb", ["+stimulus=stimulus.txt", "+waveform=model.dat",
                                      "+model_params=params.txt", "+model_noise=0"])


# output swing

def stepped_sweep(positive_edge, negative_edge, inside_db=80.0, outside_db=20.0):
    output = numpy.linspace(-1.8, 1.8, 19)
    middles = (output[1:] + output[:-1]) / 2
    gains = numpy.where((middles > positive_edge) | (middles < -negative_edge), outside_db, inside_db)
    inputs = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(output) / 10 ** (gains / 20))))
    return output, inputs


def test_swing_limit_takes_the_nearer_side_in_either_order():
    # 80 dB up to the midpoint 1.3 V, 20 dB from 1.5 V: 40 dB two thirds of the way
    for positive, negative in ((1.4, 1.2), (1.2, 1.4)):
        output, inputs = stepped_sweep(positive, negative)
        assert model.swing_limit(output, inputs) == pytest.approx(1.1 + 0.2 * 2 / 3, abs=1e-9)


def test_swing_limit_scales_with_the_sweep():
    output, inputs = stepped_sweep(1.6, 1.6)
    assert model.swing_limit(output, inputs) == pytest.approx(1.5 + 0.2 * 2 / 3, abs=1e-9)
    output, inputs = stepped_sweep(5.0, 5.0)
    assert model.swing_limit(output, inputs) == pytest.approx(1.8)


def test_swing_limit_of_a_dead_ota_and_a_short_sweep():
    output, inputs = stepped_sweep(0.0, 0.0)
    assert model.swing_limit(output, inputs) == 0.0
    with pytest.raises(model.ModelError):
        model.swing_limit(output[output > 0.1], inputs[output > 0.1])


def test_model_clips_at_its_swing(tmp_path):
    _, table = model.stimulus(1.8)
    lines = table.splitlines()
    # the +0.8 V conversion asks for 2.4 V instead, beyond the 1.6 V swing of the parameter file
    words = lines[3].split()
    lines[3] = " ".join([words[0], "0.85", "0.55", words[3]])
    (tmp_path / "stimulus.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(os.path.join(CASES, "model_params.txt"), tmp_path / "params.txt")
    run_tb(tmp_path, "model_tb", ["+stimulus=stimulus.txt", "+waveform=model.dat",
                                  "+model_params=params.txt", "+model_noise=0"])
    found = model.x8_conversions(measure.load(str(tmp_path / "model.dat")))
    assert found[1]["vout"] == pytest.approx(1.6, abs=1e-6)
    assert found[2]["vout"] == pytest.approx(-0.8, abs=1e-3)
