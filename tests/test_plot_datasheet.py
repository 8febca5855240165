import math
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import plot_datasheet  # noqa: E402

PERIOD = 500e-9
STEP = 0.5e-9
SUPPLY = 1.8
PNGS = ("settling_x8.png", "ota_gain_swing.png", "loop_gain_x8.png", "noise_density.png",
        "model_vs_transistors.png", "model_spectrum.png")


# synthetic stage waveforms

def edge(local, rise, fall):
    """Clock level with 1 ns edges, rising at rise and falling at fall."""
    if local < rise or local > fall + 1e-9:
        return 0.0
    if local < rise + 1e-9:
        return SUPPLY * (local - rise) / 1e-9
    if local > fall:
        return SUPPLY * (1 - (local - fall) / 1e-9)
    return SUPPLY


def stage_wave(outputs, tau, ready_from, long_last=False, offset=0.0):
    """x8 conversions of the given ideal outputs; phase 2 settles with time constant tau from
    its rising edge's mid-point, and the last one lasts 2 us when long_last is set."""
    lengths = [PERIOD] * len(outputs)
    if long_last:
        lengths[-1] = 2.3e-6
    columns = {name: [] for name in measure.SIGNALS}
    start = 0.0
    for slot, (output, length) in enumerate(zip(outputs, lengths)):
        phi2_fall = 2240e-9 if long_last and slot == len(outputs) - 1 else 490e-9
        for index in range(round(length / STEP)):
            local = index * STEP
            since = local - 250.5e-9
            vout = 0.0 if since < 0 else (output + offset) * (1 - math.exp(-since / tau))
            columns["time"].append(start + local)
            columns["vdd"].append(SUPPLY)
            columns["phi1"].append(edge(local, 10e-9, 240e-9))
            columns["phi2"].append(edge(local, 250e-9, phi2_fall))
            columns["gain"].append(SUPPLY)
            columns["range"].append(SUPPLY)
            columns["ready"].append(SUPPLY if slot >= ready_from else 0.0)
            columns["vinp"].append(0.7 + output / 16)
            columns["vinn"].append(0.7 - output / 16)
            columns["voutp"].append(0.9 + vout / 2)
            columns["voutn"].append(0.9 - vout / 2)
        start += length
    return columns


def write_wave(path, wave, wrapped=True):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(f"v({name})" if wrapped and name != "time" else name
                              for name in names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# a loop of an integrator crossing near fc and a second pole at fp

def loop_curve(fc, fp, frequency):
    loop = fc / (1j * frequency) / (1 + 1j * frequency / fp)
    return 20 * numpy.log10(numpy.abs(loop)), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def exact_crossing(fc, fp):
    squared = (-1 + math.sqrt(1 + 4 * fc ** 2 / fp ** 2)) * fp ** 2 / 2
    crossing = math.sqrt(squared)
    return crossing, 90 - math.degrees(math.atan(crossing / fp))


# reading

def test_table_columns_by_name(tmp_path):
    path = tmp_path / "swing.dat"
    write_table(path, ("v-sweep", "vod", "vid"), [(0, 1, 2), (1, 3, 4), (2, 5, 6)])
    table = plot_datasheet.read_table(path, ("vid", "vod"))
    assert list(table["vod"]) == [1, 3, 5]
    assert list(table["vid"]) == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "",
    "vod vid\n1 2\n3 4\n5 6\n".replace("vid", "vocm"),
    "vod vid\n1 2\n3 4 5\n5 6\n",
    "vod vid\n1 2\n3 x\n5 6\n",
    "vod vid\n1 2\n3 nan\n5 6\n",
    "vod vid\n1 2\n3 4\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "swing.dat"
    path.write_text(text)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_table(path, ("vod", "vid"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.read_table(tmp_path / "none.dat", ("vod",))


def test_figures_read_and_missing(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("gain_db = 108.7\nx8_pm_deg = 89.26\n")
    assert plot_datasheet.read_figures(path, ("x8_pm_deg",)) == {"x8_pm_deg": 89.26}
    with pytest.raises(plot_datasheet.PlotError, match="x8_fc_mhz"):
        plot_datasheet.read_figures(path, ("x8_pm_deg", "x8_fc_mhz"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_figures(tmp_path / "none.log", ("x8_pm_deg",))


# incremental gain

def test_gain_of_a_straight_sweep():
    output = numpy.linspace(-1.2, 1.2, 13)
    middle, gain = plot_datasheet.incremental_gain(output, 3e-6 + output / 1000)
    assert numpy.allclose(middle, numpy.linspace(-1.1, 1.1, 12))
    assert numpy.allclose(gain, 60.0, atol=1e-6)


def test_gain_of_a_known_pair_in_any_order():
    output = numpy.array([0.2, -0.2, 0.0])
    inputs = numpy.array([2e-6, -1e-6, 0.0])
    middle, gain = plot_datasheet.incremental_gain(output, inputs)
    assert list(middle) == pytest.approx([-0.1, 0.1])
    assert gain == pytest.approx([20 * math.log10(0.2 / 1e-6), 20 * math.log10(0.2 / 2e-6)])
    assert gain[0] - gain[1] == pytest.approx(20 * math.log10(2))


def test_gain_refuses_a_falling_input():
    output = numpy.linspace(-1, 1, 5)
    with pytest.raises(plot_datasheet.PlotError, match="does not rise"):
        plot_datasheet.incremental_gain(output, -output / 1000)


def test_gain_refuses_a_repeated_output():
    with pytest.raises(plot_datasheet.PlotError, match="repeats"):
        plot_datasheet.incremental_gain([0.0, 0.2, 0.2], [0.0, 1e-6, 2e-6])


# loop crossover

def test_crossover_and_margin_of_a_known_loop():
    frequency = numpy.logspace(2, 9, 141)
    gain_db, phase = loop_curve(20e6, 60e6, frequency)
    crossing, margin = exact_crossing(20e6, 60e6)
    found, found_margin = plot_datasheet.crossover(frequency, gain_db, phase)
    assert found == pytest.approx(crossing, rel=0.005)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert 70 < margin < 73


def test_crossover_needs_a_crossing():
    frequency = numpy.logspace(2, 5, 61)
    gain_db, phase = loop_curve(20e6, 60e6, frequency)
    with pytest.raises(plot_datasheet.PlotError, match="0 dB"):
        plot_datasheet.crossover(frequency, gain_db, phase)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.crossover(frequency[::-1], gain_db[::-1], phase[::-1])


# spectrum

def test_spectrum_of_known_tones():
    count, rate = 4096, 2e6
    index = numpy.arange(count)
    samples = (0.3 + 0.8 * numpy.sin(2 * math.pi * 127 * index / count + 0.4)
               + 0.8e-3 * numpy.cos(2 * math.pi * 381 * index / count))
    frequency, level = plot_datasheet.spectrum_dbfs(samples, rate, 1.6)
    assert frequency[0] == pytest.approx(rate / count)
    assert frequency[126] == pytest.approx(127 * rate / count)
    assert frequency[-1] == pytest.approx(rate / 2)
    assert level[126] == pytest.approx(0.0, abs=1e-6)
    assert level[380] == pytest.approx(-60.0, abs=1e-6)
    assert numpy.max(numpy.delete(level, [126, 380])) < -200

    _, half = plot_datasheet.spectrum_dbfs(samples / 2, rate, 1.6)
    assert half[126] == pytest.approx(-20 * math.log10(2), abs=1e-6)


def test_spectrum_at_nyquist():
    samples = 0.4 * numpy.cos(math.pi * numpy.arange(64))
    _, level = plot_datasheet.spectrum_dbfs(samples, 2e6, 1.6)
    assert level[-1] == pytest.approx(-20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("samples", [numpy.zeros(63), numpy.zeros(32),
                                     numpy.append(numpy.zeros(63), numpy.nan)])
def test_spectrum_refuses_bad_records(samples):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.spectrum_dbfs(samples, 2e6, 1.6)


# settling

@pytest.mark.parametrize("step", [0.5, -0.5])
def test_settling_of_a_known_exponential(step):
    tau = 10e-9
    wave = stage_wave([0.0, 0.0, step], tau, ready_from=2, long_last=True)
    trace = plot_datasheet.settling_trace(wave, 100e-6)
    expected = tau * math.log(0.5 / 100e-6) * 1e9
    assert trace["t_ns"] == pytest.approx(expected, abs=1.0)
    assert trace["final_v"] == pytest.approx(step, rel=1e-6)
    assert trace["since_step_s"][0] == pytest.approx(0.0, abs=STEP)
    assert trace["since_step_s"][-1] == pytest.approx(1988e-9, abs=STEP)
    assert trace["error_v"][0] == pytest.approx(-step, rel=1e-3)
    assert abs(trace["error_v"][-1]) < 1e-9

    wider = plot_datasheet.settling_trace(wave, 200e-6)
    assert expected - wider["t_ns"] == pytest.approx(tau * math.log(2) * 1e9, abs=1.0)


def test_settling_needs_one_x8_conversion():
    wave = stage_wave([0.0, 0.0, 0.5, 0.5], 10e-9, ready_from=2, long_last=True)
    with pytest.raises(plot_datasheet.PlotError, match="one judged x8"):
        plot_datasheet.settling_trace(wave, 100e-6)


# agreement rows against the transistors' reads

def conversions_of(outputs):
    wave = stage_wave([0.0, 0.0] + list(outputs), 5e-9, ready_from=2)
    return model.x8_conversions(wave)


def rows_for(conversions, offsets):
    rows = []
    for conversion, offset in zip(conversions, offsets):
        transistors = round(conversion["vout"], 6)
        modelled = round(conversion["vout"] + offset, 6)
        rows.append((transistors, modelled,
                     round(100 * abs(modelled - transistors) / 1.6, 5)))
    return rows


def test_reads_paired_with_agreement():
    conversions = conversions_of([0.0, 0.8, -0.8])
    reads = plot_datasheet.paired_reads(conversions, rows_for(conversions, [1e-5, -2e-5, 0.0]))
    assert reads == pytest.approx([(2 + slot) * PERIOD + 488e-9 for slot in range(3)], abs=1e-9)


def test_agreement_out_of_order_fails():
    conversions = conversions_of([0.0, 0.8, -0.8])
    rows = rows_for(conversions, [1e-5, -2e-5, 0.0])
    with pytest.raises(plot_datasheet.PlotError, match="transistor run reads"):
        plot_datasheet.paired_reads(conversions, [rows[0], rows[2], rows[1]])
    with pytest.raises(plot_datasheet.PlotError, match="rows of agreement"):
        plot_datasheet.paired_reads(conversions, rows[:2])
    transistors, modelled, difference = rows[1]
    with pytest.raises(plot_datasheet.PlotError, match="agreement.txt gives"):
        plot_datasheet.paired_reads(
            conversions, [rows[0], (transistors, modelled, 2 * difference + 1e-3), rows[2]])


# a whole set of run folders

def cells_text(extracted=plot_datasheet.DRAWN):
    lines = []
    for cell in plot_datasheet.DRAWN + ("tgate",):
        if cell in extracted:
            lines.append(f"* {cell}, extracted by the project")
        lines += [f"* {cell}", f".subckt {cell} a b", ".ends"]
    return "\n".join(lines) + "\n"


def build_runs(base):
    runs = {name: base / name for name in ("settle", "params", "model", "noise")}

    for corner, tau in (("tt", 8e-9), ("ss_hot", 11e-9)):
        folder = runs["settle"] / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        wave = stage_wave([0.0, 0.0, 0.5], tau, ready_from=2, long_last=True)
        write_wave(folder / "settle.dat", wave)
        figures, _ = measure.settle(wave, 100e-6)
        (folder / "post.log").write_text(f"t_ns = {figures['t_ns']:.6g}\nstep_v = 0.5\n")
        (folder / "cells.spice").write_text(cells_text())

    frequency = numpy.logspace(2, 9.5, 151)
    for number, corner in enumerate(plot_datasheet.PARAMS_CORNERS):
        folder = runs["params"] / "spec" / "model_params" / corner
        (folder / "ota").mkdir(parents=True)
        (folder / "loop").mkdir()
        output = numpy.linspace(-1.2, 1.2, 13)
        gain = 10 ** ((100 + number) / 20)
        inputs = output / gain * (1 + 0.5 * output ** 2)
        write_table(folder / "ota" / "swing.dat", ("v-sweep", "vod", "vid", "vocm"),
                    zip(output, output, inputs, numpy.full(13, 0.9)))
        fc, fp = 20e6 + number * 1e6, 400e6
        gain_db, phase = loop_curve(fc, fp, frequency)
        write_table(folder / "loop" / "loop_x8.dat", ("frequency", "loop_db", "phase"),
                    zip(frequency, gain_db, phase))
        crossing, margin = exact_crossing(fc, fp)
        (folder / "command.log").write_text(f"gain_db = {100 + number}\n"
                                            f"x8_fc_mhz = {crossing / 1e6:.6g}\n"
                                            f"x8_pm_deg = {margin:.6g}\n")
        (folder / "cells.spice").write_text(cells_text())

    folder = runs["model"] / "spec" / "model" / "tt"
    (folder / "stage").mkdir(parents=True)
    outputs = [0.0, 0.8, -0.8, 0.4, -0.25, 0.6]
    transistors = stage_wave([0.0, 0.0] + outputs, 6e-9, ready_from=2)
    modelled = stage_wave([0.0, 0.0] + outputs, 5e-9, ready_from=2, offset=1e-5)
    write_wave(folder / "stage" / "stage.dat", transistors)
    write_wave(folder / "model.dat", modelled, wrapped=False)
    rows = rows_for(model.x8_conversions(transistors), [1e-5] * len(outputs))
    with open(folder / "agreement.txt", "w") as handle:
        handle.write("transistors_v model_v difference_pct_fs\n")
        for row in rows:
            handle.write("%.6f %.6f %.5f\n" % row)
    index = numpy.arange(model.SINE_SAMPLES)
    noise = numpy.random.default_rng(1).normal(0, 50e-6, model.SINE_SAMPLES)
    record = (0.8 * numpy.sin(2 * math.pi * model.SINE_CYCLES * index / model.SINE_SAMPLES)
              + 1e-4 * numpy.sin(2 * math.pi * 3 * model.SINE_CYCLES * index / model.SINE_SAMPLES)
              + noise)
    (folder / "sine.txt").write_text("".join(f"{value:.12f}\n" for value in record))
    sfdr = model.sfdr_db(numpy.loadtxt(folder / "sine.txt"), model.SINE_CYCLES)
    (folder / "command.log").write_text(f"error_pct_fs = 0.000625\nsfdr_db = {sfdr:.4g}\n")
    (folder / "cells.spice").write_text(cells_text())

    folder = runs["noise"] / "spec" / "noise" / "tt_temp_125"
    folder.mkdir(parents=True)
    noise_frequency = numpy.logspace(3, 10, 141)
    write_table(folder / "noise_phase1.dat", ("frequency", "phase1_density"),
                zip(noise_frequency, 1e-8 / (1 + noise_frequency / 1e8)))
    write_table(folder / "noise_phase2.dat", ("frequency", "phase2_density"),
                zip(noise_frequency, 2e-8 / (1 + noise_frequency / 1e8)))
    (folder / "run.log").write_text("phase1_uv = 68.25\nphase2_uv = 84.33\nvin_uv = 108.5\n")
    (folder / "cells.spice").write_text(cells_text())
    return runs


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_runs(tmp_path_factory.mktemp("runs"))


@pytest.fixture
def runs(built, tmp_path):
    copies = {}
    for name, folder in built.items():
        copies[name] = tmp_path / "runs" / name
        shutil.copytree(folder, copies[name])
    (tmp_path / "plots").mkdir()
    return copies


def run_main(runs, out):
    return plot_datasheet.main(["--settle", str(runs["settle"]), "--params", str(runs["params"]),
                                "--model", str(runs["model"]), "--noise", str(runs["noise"]),
                                "--out", str(out)])


def test_whole_set_draws_every_plot(runs, tmp_path):
    import matplotlib.image

    assert run_main(runs, tmp_path / "plots") == 0
    for name in PNGS:
        image = matplotlib.image.imread(tmp_path / "plots" / name)
        assert image.shape[:2] == (400, 640)


@pytest.mark.parametrize("run, path", [
    ("settle", "spec/settle/ss_hot/settle.dat"),
    ("settle", "spec/settle/tt/post.log"),
    ("params", "spec/model_params/ff_hot/ota/swing.dat"),
    ("params", "spec/model_params/tt/loop/loop_x8.dat"),
    ("params", "spec/model_params/tt/command.log"),
    ("model", "spec/model/tt/stage/stage.dat"),
    ("model", "spec/model/tt/model.dat"),
    ("model", "spec/model/tt/agreement.txt"),
    ("model", "spec/model/tt/sine.txt"),
    ("model", "spec/model/tt/command.log"),
    ("noise", "spec/noise/tt_temp_125/noise_phase2.dat"),
    ("noise", "spec/noise/tt_temp_125/run.log"),
    ("noise", "spec/noise/tt_temp_125/cells.spice"),
])
def test_missing_file_fails_and_draws_nothing(runs, tmp_path, capsys, run, path):
    os.remove(runs[run] / path)
    assert run_main(runs, tmp_path / "plots") == 1
    assert os.path.basename(path) in capsys.readouterr().err
    assert os.listdir(tmp_path / "plots") == []


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_settle_figure_from_another_run_fails(runs, tmp_path, capsys):
    replace_in(runs["settle"] / "spec/settle/tt/post.log", "t_ns = ", "t_ns = 1")
    assert run_main(runs, tmp_path / "plots") == 1
    assert "the bench printed" in capsys.readouterr().err


def test_sfdr_from_another_run_fails(runs, tmp_path, capsys):
    path = runs["model"] / "spec/model/tt/command.log"
    text = path.read_text()
    printed = float(text.split("sfdr_db = ")[1])
    path.write_text(text.replace(f"sfdr_db = {printed:.4g}", f"sfdr_db = {printed + 1:.4g}"))
    assert run_main(runs, tmp_path / "plots") == 1
    assert "SFDR" in capsys.readouterr().err


def test_margin_from_another_run_fails(runs, tmp_path, capsys):
    path = runs["params"] / "spec/model_params/tt/command.log"
    text = path.read_text()
    printed = float(text.split("x8_pm_deg = ")[1])
    path.write_text(text.replace(f"x8_pm_deg = {printed:.6g}", f"x8_pm_deg = {printed - 5:.6g}"))
    assert run_main(runs, tmp_path / "plots") == 1
    assert "margin" in capsys.readouterr().err


def test_schematic_run_fails(runs, tmp_path, capsys):
    (runs["params"] / "spec/model_params/ss_cold/cells.spice").write_text(
        cells_text(extracted=("bias",)))
    assert run_main(runs, tmp_path / "plots") == 1
    assert "from the schematic" in capsys.readouterr().err


def test_garbled_swing_fails(runs, tmp_path, capsys):
    path = runs["params"] / "spec/model_params/ss_hot/ota/swing.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(runs, tmp_path / "plots") == 1
    assert "line 6 is not numeric" in capsys.readouterr().err


def test_missing_corner_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs["settle"] / "spec/settle/ss_hot")
    assert run_main(runs, tmp_path / "plots") == 1
    assert "no settle run at ss_hot" in capsys.readouterr().err
