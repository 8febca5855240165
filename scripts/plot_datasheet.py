#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders that `signoff sim` left."""
import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

SETTLE_CORNERS = ("tt", "ss_hot")
PARAMS_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DRAWN = ("ota_core", "boost_n", "boost_p", "cmfb", "bias")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_cold": "tab:green",
          "ff_hot": "tab:orange"}

# the settling band is 0.02% of the nominal 0.5 V step, as the settle bench's own figure uses
STEP_V = 0.5
SETTLE_BAND_V = 2e-4 * STEP_V
CONVERSION_RATE = 1 / model.PERIOD

# a printed figure and the same figure taken again from the bench's files may differ by these,
# rounding and interpolation included; beyond them the files come from different runs
SETTLE_TOLERANCE_NS = 0.01
CROSSOVER_TOLERANCE = 0.01
MARGIN_TOLERANCE_DEG = 0.5
READ_TOLERANCE_V = 2e-6
DIFFERENCE_TOLERANCE_PCT = 2e-4
SFDR_TOLERANCE_DB = 0.02

SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# reading

def read_table(path, needed, minimum_rows=3):
    """A whitespace table with a header line of names; returns the needed columns as arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise PlotError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in needed if name not in names]
    if missing:
        raise PlotError(f"{path} lacks the column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise PlotError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path} line {number} is not numeric")
    if len(rows) < minimum_rows:
        raise PlotError(f"{path} holds {len(rows)} rows, fewer than {minimum_rows}")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path} holds non-finite values")
    return {name: data[:, names.index(name)] for name in needed}


def read_figures(path, needed):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    try:
        found = model.figures_of(text, path)
    except model.ModelError as error:
        raise PlotError(str(error))
    missing = [name for name in needed if name not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return {name: found[name] for name in needed}


def load_wave(path):
    try:
        return measure.load(path)
    except measure.MeasureError as error:
        raise PlotError(str(error))


def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} run at {corner} in {run} (looked for {folder})")
    return folder


def check_extracted(folder):
    """Every drawn cell that the run simulated must come from its extraction."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    schematic = [cell for cell in DRAWN
                 if re.search(rf"^\.subckt {cell}\s", text, re.MULTILINE)
                 and not re.search(rf"^\* {cell}, extracted by the project$", text, re.MULTILINE)]
    if schematic:
        raise PlotError(f"{folder} simulated {', '.join(schematic)} from the schematic")


# computed curves

def settling_trace(wave, band):
    """Time from the long phase 2's rising edge and the differential output's error from its
    final value, up to the read, with the settle figure of benches/measure.py."""
    figures, problems = measure.settle(wave, band)
    if problems:
        raise PlotError("; ".join(problems))
    conversion = measure.judged(measure.conversions(wave))[0][0]
    time = numpy.asarray(wave["time"])
    vout = numpy.asarray(wave["voutp"]) - numpy.asarray(wave["voutn"])
    supply = max(wave["vdd"])
    rise = [edge for edge in measure.crossings(wave["time"], wave["phi2"], supply / 2, True)
            if conversion["start"] < edge < conversion["read"]][0]
    kept = (time >= rise) & (time <= conversion["read"])
    return {
        "since_step_s": time[kept] - rise,
        "error_v": vout[kept] - figures["step_v"],
        "t_ns": figures["t_ns"],
        "final_v": figures["step_v"],
    }


def incremental_gain(output, inputs):
    """Gain between neighbouring points of a dc sweep, in dB, at the middle of each pair of
    outputs, in order of rising output."""
    output = numpy.asarray(output, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    if output.shape != inputs.shape or output.ndim != 1 or len(output) < 2:
        raise PlotError("the sweep needs two columns of equal length, at least two points")
    order = numpy.argsort(output, kind="stable")
    output, inputs = output[order], inputs[order]
    step_out, step_in = numpy.diff(output), numpy.diff(inputs)
    if numpy.any(step_out <= 0):
        raise PlotError("the sweep repeats an output value")
    if numpy.any(step_in <= 0):
        where = output[1:][step_in <= 0][0]
        raise PlotError(f"the input does not rise with the output near {where:+.2f} V")
    return (output[1:] + output[:-1]) / 2, 20 * numpy.log10(step_out / step_in)


def crossover(frequency, gain_db, phase_deg):
    """The first falling 0 dB crossing of a loop gain, interpolated in log frequency, and the
    phase margin there."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    phase_deg = numpy.asarray(phase_deg, dtype=float)
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise PlotError("the loop's frequencies are not positive and rising")
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 10 ** (low + share * (high - low)), 180 + phase
    raise PlotError("the loop gain does not fall through 0 dB")


def spectrum_dbfs(samples, rate, full_scale_pp):
    """One-sided amplitude spectrum of a coherent record, no window, DC left out: each bin's
    sine amplitude against the full-scale sine's."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64 or len(samples) % 2:
        raise PlotError(f"a spectrum needs an even record of at least 64 samples,"
                        f" not {samples.size}")
    if not numpy.all(numpy.isfinite(samples)):
        raise PlotError("the record holds non-finite samples")
    count = len(samples)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(samples)) / count
    amplitude[-1] /= 2
    frequency = numpy.arange(len(amplitude)) * rate / count
    with numpy.errstate(divide="ignore"):
        level = 20 * numpy.log10(amplitude / (full_scale_pp / 2))
    return frequency[1:], level[1:]


def paired_reads(conversions, rows):
    """The read times of the transistors' x8 conversions against agreement.txt's rows, which
    must list the same outputs in the same order."""
    if len(conversions) != len(rows):
        raise PlotError(f"{len(conversions)} x8 conversions in the transistor run against"
                        f" {len(rows)} rows of agreement.txt")
    reads = []
    for conversion, (transistors, modelled, difference) in zip(conversions, rows):
        if abs(conversion["vout"] - transistors) > READ_TOLERANCE_V:
            raise PlotError(f"agreement.txt gives {transistors:.6f} V where the transistor run"
                            f" reads {conversion['vout']:.6f} V")
        expected = 100 * abs(modelled - transistors) / measure.FULL_SCALE
        if abs(expected - difference) > DIFFERENCE_TOLERANCE_PCT:
            raise PlotError(f"agreement.txt gives {difference:.5f}% for {transistors:.6f} and"
                            f" {modelled:.6f} V")
        reads.append(conversion["read"])
    return numpy.array(reads)


# gathering: every file read and checked before anything is drawn

def gather_settling(run):
    traces = {}
    for corner in SETTLE_CORNERS:
        folder = corner_folder(run, "settle", corner)
        check_extracted(folder)
        trace = settling_trace(load_wave(os.path.join(folder, "settle.dat")), SETTLE_BAND_V)
        printed = read_figures(os.path.join(folder, "post.log"), ("t_ns",))["t_ns"]
        if abs(printed - trace["t_ns"]) > SETTLE_TOLERANCE_NS:
            raise PlotError(f"settle at {corner}: the bench printed {printed} ns, its table gives"
                            f" {trace['t_ns']:.4f} ns")
        traces[corner] = trace
    return traces


def gather_params(run):
    corners = {}
    for corner in PARAMS_CORNERS:
        folder = corner_folder(run, "model_params", corner)
        check_extracted(folder)
        swing = read_table(os.path.join(folder, "ota", "swing.dat"), ("vod", "vid"))
        try:
            output, gain = incremental_gain(swing["vod"], swing["vid"])
        except PlotError as error:
            raise PlotError(f"swing.dat at {corner}: {error}")
        corners[corner] = {"output_v": output, "gain_db": gain}
        if corner == "tt":
            loop = read_table(os.path.join(folder, "loop", "loop_x8.dat"),
                              ("frequency", "loop_db", "phase"))
            printed = read_figures(os.path.join(folder, "command.log"), ("x8_fc_mhz", "x8_pm_deg"))
            found_hz, found_margin = crossover(loop["frequency"], loop["loop_db"], loop["phase"])
            if abs(found_hz / (printed["x8_fc_mhz"] * 1e6) - 1) > CROSSOVER_TOLERANCE:
                raise PlotError(f"loop_x8.dat crosses 0 dB at {found_hz / 1e6:.3f} MHz, the bench"
                                f" printed {printed['x8_fc_mhz']} MHz")
            if abs(found_margin - printed["x8_pm_deg"]) > MARGIN_TOLERANCE_DEG:
                raise PlotError(f"loop_x8.dat leaves {found_margin:.2f} deg of margin, the bench"
                                f" printed {printed['x8_pm_deg']} deg")
            loop.update(printed)
    return corners, loop


def gather_model(run):
    folder = corner_folder(run, "model", "tt")
    check_extracted(folder)
    transistors = load_wave(os.path.join(folder, "stage", "stage.dat"))
    modelled = load_wave(os.path.join(folder, "model.dat"))
    table = read_table(os.path.join(folder, "agreement.txt"),
                       ("transistors_v", "model_v", "difference_pct_fs"), minimum_rows=1)
    rows = list(zip(table["transistors_v"], table["model_v"], table["difference_pct_fs"]))
    try:
        conversions = model.x8_conversions(transistors)
        reads = paired_reads(conversions, rows)
        record = model.read_record(os.path.join(folder, "sine.txt"), model.SINE_SAMPLES)
        recomputed = model.sfdr_db(record, model.SINE_CYCLES)
    except (model.ModelError, measure.MeasureError) as error:
        raise PlotError(str(error))
    printed = read_figures(os.path.join(folder, "command.log"), ("error_pct_fs", "sfdr_db"))
    if abs(recomputed - printed["sfdr_db"]) > SFDR_TOLERANCE_DB:
        raise PlotError(f"sine.txt gives an SFDR of {recomputed:.3f} dB, the bench printed"
                        f" {printed['sfdr_db']} dB")
    frequency, level = spectrum_dbfs(record, CONVERSION_RATE, measure.FULL_SCALE)
    return {
        "transistors": transistors,
        "model": modelled,
        "reads_s": reads,
        "difference_pct": table["difference_pct_fs"],
        "frequency_hz": frequency,
        "level_dbfs": level,
        **printed,
    }


def gather_noise(run):
    base = os.path.join(run, "spec", "noise")
    try:
        found = sorted(name for name in os.listdir(base) if re.fullmatch(r"tt_temp_-?\d+", name))
    except OSError as error:
        raise PlotError(f"cannot list {base}: {error.strerror}")
    if len(found) != 1:
        raise PlotError(f"expected one noise run at tt with its temperature in {base},"
                        f" found {len(found)}")
    folder = os.path.join(base, found[0])
    check_extracted(folder)
    phases = {}
    for phase in (1, 2):
        table = read_table(os.path.join(folder, f"noise_phase{phase}.dat"),
                           ("frequency", f"phase{phase}_density"))
        if numpy.any(table["frequency"] <= 0) or numpy.any(table[f"phase{phase}_density"] < 0):
            raise PlotError(f"noise_phase{phase}.dat holds a negative frequency or density")
        phases[phase] = table
    return {
        "temp_c": int(found[0].rsplit("_", 1)[1]),
        "phases": phases,
        **read_figures(os.path.join(folder, "run.log"), ("phase1_uv", "phase2_uv", "vin_uv")),
    }


# drawing

def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_settling(traces, path):
    figure, axes = new_figure()
    for corner, trace in traces.items():
        since = trace["since_step_s"] * 1e9
        error = numpy.abs(trace["error_v"]) / STEP_V * 100
        axes.semilogy(since, error, color=COLORS[corner], linewidth=0.9,
                      label=f"{corner}, settled in {trace['t_ns']:.1f} ns")
        axes.axvline(trace["t_ns"], color=COLORS[corner], linestyle="--", linewidth=0.8)
    axes.axhline(SETTLE_BAND_V / STEP_V * 100, color="black", linewidth=0.8, label="0.02% band")
    longest = max(trace["t_ns"] for trace in traces.values())
    axes.set_xlim(0, 50 * math.ceil(longest * 2.5 / 50))
    axes.set_ylim(1e-4, 200)
    axes.set_xlabel("time from the phase 2 rising edge (ns)")
    axes.set_ylabel("|output - final value| (% of 0.5 V)")
    axes.set_title("settle bench, tt and ss_hot, extracted: x8, 0.5 V differential output step",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    finish(figure, path)


def draw_gain(corners, path):
    figure, axes = new_figure()
    for corner, curve in corners.items():
        axes.plot(curve["output_v"], curve["gain_db"], "o-", color=COLORS[corner], markersize=3,
                  linewidth=0.9, label=corner)
    for edge in (-measure.FULL_SCALE / 2, measure.FULL_SCALE / 2):
        axes.axvline(edge, color="gray", linestyle="--", linewidth=0.8,
                     label="full scale, \u00b10.8 V" if edge > 0 else None)
    axes.set_xlabel("differential output voltage (V)")
    axes.set_ylabel("incremental gain (dB)")
    axes.set_title("model_params bench, five corners, extracted: OTA gain against output swing",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=3)
    finish(figure, path)


def draw_loop(loop, path):
    figure, (top, bottom) = new_figure(2, sharex=True)
    crossing = loop["x8_fc_mhz"] * 1e6
    margin = loop["x8_pm_deg"]
    top.semilogx(loop["frequency"], loop["loop_db"], color="tab:blue", linewidth=0.9)
    top.axhline(0, color="gray", linewidth=0.6)
    top.axvline(crossing, color="tab:red", linestyle="--", linewidth=0.8)
    top.annotate(f"crossover {loop['x8_fc_mhz']:.1f} MHz", (crossing, 0), xytext=(-8, 12),
                 textcoords="offset points", horizontalalignment="right", fontsize=8,
                 color="tab:red")
    top.set_ylabel("loop gain (dB)")
    top.set_title("model_params bench, tt, extracted: x8 amplifying loop", fontsize=9)
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(loop["frequency"], loop["phase"], color="tab:blue", linewidth=0.9)
    bottom.axhline(-180, color="gray", linewidth=0.6)
    bottom.axvline(crossing, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.annotate("", xy=(crossing, margin - 180), xytext=(crossing, -180),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    bottom.text(crossing * 1.3, -180 + margin / 2, f"phase margin {margin:.1f} deg", fontsize=8,
                color="tab:red", verticalalignment="center")
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    finish(figure, path)


def draw_noise(noise, path):
    figure, axes = new_figure()
    labels = {1: f"sampling phase, {noise['phase1_uv']:.1f} uV rms",
              2: f"amplifying phase, {noise['phase2_uv']:.1f} uV rms"}
    for phase, color in ((1, "tab:blue"), (2, "tab:orange")):
        table = noise["phases"][phase]
        axes.loglog(table["frequency"], table[f"phase{phase}_density"] * 1e9, color=color,
                    linewidth=0.9, label=labels[phase])
    axes.plot([], [], " ", label=f"both phases, {noise['vin_uv']:.1f} uV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz))")
    axes.set_title(f"noise bench, tt at {noise['temp_c']} C, extracted: x8, input-referred",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, path)


def draw_agreement(data, path):
    figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for wave, label, color, width in ((data["transistors"], "transistors", "tab:blue", 1.6),
                                      (data["model"], "model", "tab:orange", 0.8)):
        time = numpy.asarray(wave["time"]) * 1e6
        vout = numpy.asarray(wave["voutp"]) - numpy.asarray(wave["voutn"])
        top.plot(time, vout, color=color, linewidth=width, label=label)
    reads = data["reads_s"] * 1e6
    top.set_xlim(reads[0] - 0.6, reads[-1] + 0.1)
    top.set_ylim(-1.0, 1.0)
    top.set_ylabel("voutp - voutn (V)")
    top.set_title("model bench, tt, extracted and model: x8 conversions", fontsize=9)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=8, loc="lower left", ncol=2)
    bottom.plot(reads, data["difference_pct"], "o", color="tab:red", markersize=4)
    bottom.set_ylim(0, max(data["difference_pct"].max() * 1.3, 1e-3))
    bottom.set_ylabel("|difference| (% of 1.6 V)", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    finish(figure, path)


def draw_spectrum(data, path):
    figure, axes = new_figure()
    axes.plot(data["frequency_hz"] / 1e3, data["level_dbfs"], color="tab:blue", linewidth=0.7)
    axes.set_xlim(0, CONVERSION_RATE / 2e3)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (kHz), 2 MHz conversion rate")
    axes.set_ylabel("output (dBFS)")
    axes.set_title(f"model bench, tt, model: {model.SINE_SAMPLES} conversions,"
                   f" 1.6 V peak-to-peak output", fontsize=9)
    axes.text(0.98, 0.95, f"SFDR {data['sfdr_db']:.1f} dB", transform=axes.transAxes,
              horizontalalignment="right", verticalalignment="top", fontsize=9)
    axes.grid(True, linewidth=0.3)
    finish(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", required=True, help="run folder of the settle bench")
    parser.add_argument("--params", required=True, help="run folder of the model_params bench")
    parser.add_argument("--model", required=True, help="run folder of the model bench")
    parser.add_argument("--noise", required=True, help="run folder of the noise bench")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)

    try:
        settling = gather_settling(args.settle)
        corners, loop = gather_params(args.params)
        compared = gather_model(args.model)
        noise = gather_noise(args.noise)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    if not os.path.isdir(args.out):
        print(f"plot_datasheet: no folder {args.out}", file=sys.stderr)
        return 1
    drawings = (
        ("settling_x8.png", draw_settling, settling),
        ("ota_gain_swing.png", draw_gain, corners),
        ("loop_gain_x8.png", draw_loop, loop),
        ("noise_density.png", draw_noise, noise),
        ("model_vs_transistors.png", draw_agreement, compared),
        ("model_spectrum.png", draw_spectrum, compared),
    )
    for name, draw, data in drawings:
        path = os.path.join(args.out, name)
        draw(data, path)
        print(f"plot_datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
