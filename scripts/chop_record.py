#!/usr/bin/env python3
"""Residual offset and averaged noise of the stage model against the number of conversions
averaged, from long x8 records in the plain and the chopped mode."""
import argparse
import os
import shlex
import shutil
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/gain_ctrl.sv", "rtl/lugsca_model.sv", "benches/model_chop_tb.sv")

GAIN = 8.0
SAMPLES = 4096
OUTPUT_V = 0.75
# three times the 1.385 mV sigma of the offset bench at tt
OFFSET_UV = 4155
SEED = 1
# the mean of N is taken over at least this many blocks of the record
FEWEST_BLOCKS = 4
# the reference is the model's own output without offset or noise, so that the residual holds
# no finite-gain error
REFERENCE_SAMPLES = 8

SIZE = (6.0, 4.0)
DPI = 100


class RecordError(Exception):
    pass


def read_record(path, samples, chopped):
    """The de-chopped outputs of a model_chop_tb record: each output times -1 where its sign is
    1. A plain record must report sign 0 throughout, a chopped one straight and crossed in turn
    from its first conversion."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["vout", "sign"]:
        raise RecordError(f"{path} does not start with the header 'vout sign'")
    outputs, signs = [], []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 2 or words[1] not in ("0", "1"):
            raise RecordError(f"{path} line {number} is not an output and a sign")
        try:
            value = float(words[0])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric")
        if not numpy.isfinite(value):
            raise RecordError(f"{path} line {number} is not finite")
        outputs.append(value)
        signs.append(int(words[1]))
    if len(outputs) != samples:
        raise RecordError(f"{path} holds {len(outputs)} conversions, not {samples}")

    signs = numpy.array(signs)
    expected = numpy.arange(samples) % 2 if chopped else numpy.zeros(samples, dtype=int)
    if not numpy.array_equal(signs, expected):
        first = int(numpy.argmax(signs != expected))
        raise RecordError(f"{path} conversion {first + 1} reports sign {signs[first]},"
                          f" not {expected[first]} of the {'chopped' if chopped else 'plain'} mode")
    return numpy.array(outputs) * (1 - 2 * signs)


def averaging_counts(samples, chopped):
    """1, 2, 4 and on while the record holds FEWEST_BLOCKS blocks, whole pairs when chopped."""
    counts = []
    count = 2 if chopped else 1
    while samples // count >= FEWEST_BLOCKS:
        counts.append(count)
        count *= 2
    if not counts:
        raise RecordError(f"{samples} conversions are too few to average")
    return counts


def residual_offset_uv(results, reference_v):
    return (numpy.mean(results) - reference_v) / GAIN * 1e6


def averaged_rms_uv(results, count):
    """The spread of the means of consecutive blocks of count results, input-referred."""
    blocks = len(results) // count
    if blocks < 2 or len(results) % count:
        raise RecordError(f"{len(results)} results do not split into blocks of {count}")
    means = numpy.reshape(results, (blocks, count)).mean(axis=1)
    return float(numpy.std(means, ddof=1)) / GAIN * 1e6


def summary(plain, chopped, reference_v):
    return {
        "plain": {"offset_uv": residual_offset_uv(plain, reference_v),
                  "rms_uv": {count: averaged_rms_uv(plain, count)
                             for count in averaging_counts(len(plain), False)}},
        "chopped": {"offset_uv": residual_offset_uv(chopped, reference_v),
                    "rms_uv": {count: averaged_rms_uv(chopped, count)
                               for count in averaging_counts(len(chopped), True)}},
    }


def table(found, command, seed, reference_v):
    lines = [f"# {command} (seed {seed})",
             f"# reference output {reference_v:.6f} V, the model's own without offset or noise",
             f"# residual offset at the input, x8: plain {found['plain']['offset_uv']:.2f} uV,"
             f" chopped {found['chopped']['offset_uv']:.2f} uV",
             "n plain_rms_uv chopped_rms_uv"]
    for count, plain in found["plain"]["rms_uv"].items():
        chopped = found["chopped"]["rms_uv"].get(count)
        lines.append(f"{count} {plain:.3f} {'-' if chopped is None else f'{chopped:.3f}'}")
    return "\n".join(lines) + "\n"


def compile_bench(folder):
    binary = os.path.join(folder, "model_chop_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary]
                            + [os.path.join(ROOT, source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog failed: {result.stderr.strip()[:300]}")
    return binary


def run_bench(folder, binary, name, samples, arguments):
    output = os.path.join(folder, f"{name}.txt")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["vvp", "-n", binary, f"+samples={samples}", f"+output_v={OUTPUT_V}",
                             f"+output={name}.txt"] + arguments,
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "fatal" in log.lower() or "error" in log.lower():
        raise RecordError(f"the {name} record failed: {log.strip()[-300:]}")
    return output


def draw(found, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for mode, color in (("plain", "tab:red"), ("chopped", "tab:blue")):
        counts = list(found[mode]["rms_uv"])
        axes.plot(counts, list(found[mode]["rms_uv"].values()), "o-", color=color, markersize=4,
                  linewidth=1.0, label=f"{mode}, residual offset {found[mode]['offset_uv']:.1f} uV")
    counts = numpy.array(list(found["plain"]["rms_uv"]), dtype=float)
    single = found["plain"]["rms_uv"][1]
    axes.plot(counts, single / numpy.sqrt(counts), "--", color="gray", linewidth=0.8,
              label="one conversion's noise / sqrt(N)")
    axes.set_xscale("log", base=2)
    axes.set_yscale("log")
    axes.set_xticks(counts, [f"{count:.0f}" for count in counts])
    axes.set_xlabel("conversions averaged, N")
    axes.set_ylabel("rms of the mean of N, input-referred (uV)")
    axes.set_title(title, fontsize=8.5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameters in place of the built-in typical ones")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "chop_record"))
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "plots", "chop_average.png"))
    options = parser.parse_args(argv)
    arguments = sys.argv[1:] if argv is None else argv
    command = shlex.join(["python3", "scripts/chop_record.py"] + list(arguments))

    try:
        if options.samples < 2 * FEWEST_BLOCKS or options.samples % 2:
            raise RecordError(f"{options.samples} conversions cannot be averaged in whole pairs")
        folder = os.path.abspath(options.folder)
        os.makedirs(folder, exist_ok=True)
        common = []
        if options.params:
            # the model keeps only 64 characters of the file's path, so it gets a short name in
            # the run folder
            if not os.path.isfile(options.params):
                raise RecordError(f"no parameter file {options.params}")
            shutil.copyfile(options.params, os.path.join(folder, "model_params.txt"))
            common.append("+model_params=model_params.txt")
        binary = compile_bench(folder)

        # reference, then the two records
        path = run_bench(folder, binary, "reference", REFERENCE_SAMPLES,
                         common + ["+chop=0", "+model_noise=0"])
        reference = read_record(path, REFERENCE_SAMPLES, False)
        if numpy.ptp(reference) > 1e-9:
            raise RecordError("the reference outputs differ from one conversion to the next")
        reference_v = float(reference[0])
        records = {}
        for mode, level in (("plain", 0), ("chopped", 1)):
            path = run_bench(folder, binary, mode, options.samples,
                             common + [f"+chop={level}", f"+model_offset_uv={OFFSET_UV}",
                                       f"+model_seed={options.seed}"])
            records[mode] = read_record(path, options.samples, bool(level))

        found = summary(records["plain"], records["chopped"], reference_v)
        text = table(found, command, options.seed, reference_v)
        with open(os.path.join(folder, "record.txt"), "w") as handle:
            handle.write(text)
        source = "parameter file" if options.params else "typical parameters"
        draw(found, options.plot,
             f"model, {source}: {options.samples} x8 conversions at {OUTPUT_V} V,"
             f" OTA offset {OFFSET_UV / 1000:.3f} mV, seed {options.seed}")
    except RecordError as error:
        print(f"chop_record: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
