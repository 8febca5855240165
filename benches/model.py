#!/usr/bin/env python3
"""The stage model's parameters from block runs at one corner, and the model against the transistors.

Usage: python3 benches/model.py [--params-only]

Run by signoff as a command bench, in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set.  Prints figures as "name = number" and exits non-zero when a
simulation or a measurement fails.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = (
    ("ota", "benches/model_ota.sp", ("gain_db",)),
    ("loop", "benches/model_loop.sp", ("x8_fc_mhz", "x8_pm_deg")),
    ("slew", "benches/model_slew.sp", ("slew_v_per_us",)),
    ("noise", "benches/noise.sp", ("phase1_uv", "phase2_uv", "flicker_nv_1k")),
)
MODEL_SOURCES = ("rtl/gain_ctrl.sv", "rtl/lugsca_model.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"error|timestep too small|aborted|no such vector|not found", re.IGNORECASE)

# the swing fit reaches past full scale's 0.8 V of differential output, and no further
FIT_LIMIT_V = 1.0
# the output swing ends where the ota's incremental gain falls below this
SWING_GAIN_DB = 40.0
# a phase margin above this is taken as this, which puts the second pole 115 times above the
# crossover
MARGIN_CAP_DEG = 89.5

# the stimulus: reset released early as in the settle bench, then x8 conversions whose ideal
# outputs are these, each input held from 150 ns before its phi1 edge
PERIOD = 500e-9
RELEASE = 0.37e-6
TAP_CM = 0.7
OUTPUTS = (0.0, 0.8, -0.8, 0.4, -0.25, 0.6)
# the last of them is also the straight half of a chopped pair, and a crossed conversion of the
# same output follows. Chop rises with the input two conversions before the crossed one, and its
# two synchroniser flops hold swap low until the straight one's phase 2.
PAIR_OUTPUT = OUTPUTS[-1]

# the coherent sine: 127 cycles in 4096 conversions, 1.6 V peak-to-peak of differential output
SINE_SAMPLES = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.1

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class ModelError(Exception):
    pass


def figures_of(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ModelError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    return found


def failures_of(text):
    return [line.strip() for line in text.splitlines()
            if FAILURE.search(line) and not line.lstrip().lower().startswith("warning")]


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))


def run_deck(name, source, folder, header, netlist):
    """One block deck with the corner's header and the configured cells, in a folder of its own."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ModelError(f"{source} is empty")
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    problems = failures_of(log)
    if result.returncode != 0 or problems:
        raise ModelError(f"{name}: ngspice failed in {folder}: {(problems or ['exit status'])[0]}")
    return figures_of(log, name)


def run_block(name, source, needed, folder, header, netlist):
    found = run_deck(name, source, folder, header, netlist)
    missing = [figure for figure in needed if figure not in found]
    if missing:
        raise ModelError(f"{name} printed no {', '.join(missing)}")
    return found


def read_columns(path, count):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 2:
        raise ModelError(f"{path} holds no data")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ModelError(f"{path} is not numeric")
    if data.ndim != 2 or data.shape[1] < count or not numpy.all(numpy.isfinite(data)):
        raise ModelError(f"{path} lacks columns or holds non-finite values")
    return data


def read_record(path, count):
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    try:
        record = numpy.array([float(word) for word in words])
    except ValueError:
        raise ModelError(f"{path} is not numeric")
    if len(record) != count:
        raise ModelError(f"{path} holds {len(record)} samples, not {count}")
    return record


def fit_fall(output, inputs, gain):
    """The ota's static input against its differential output, beyond output/gain, as
    input = output/gain * (1 + a2*output**2 + a4*output**4); returns a2, a4 and the worst
    residual of the input in volts."""
    output = numpy.asarray(output, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    order = numpy.argsort(output)
    output, inputs = output[order], inputs[order]
    if output[0] >= 0 or output[-1] <= 0:
        raise ModelError("the swing sweep does not cross zero output")
    offset = numpy.interp(0.0, output, inputs)
    kept = numpy.abs(output) <= FIT_LIMIT_V + 1e-9
    if numpy.count_nonzero(kept & (output > 0.3)) < 2 or numpy.count_nonzero(kept & (output < -0.3)) < 2:
        raise ModelError("the swing sweep holds too few points beyond 0.3 V each way")
    output, rest = output[kept], inputs[kept] - offset - output[kept] / gain
    terms = numpy.column_stack((output ** 3, output ** 5)) / gain
    (a2, a4), *_ = numpy.linalg.lstsq(terms, rest, rcond=None)
    residual = float(numpy.max(numpy.abs(rest - terms @ numpy.array([a2, a4]))))
    return float(a2), float(a4), residual


def full_scale_gain(output, inputs):
    """The lower of the ota's incremental gains at plus and minus half of full scale, from the
    sweep's neighbouring points."""
    output = numpy.asarray(output, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    order = numpy.argsort(output)
    output, inputs = output[order], inputs[order]
    gains = []
    for level in (-measure.FULL_SCALE / 2, measure.FULL_SCALE / 2):
        above = numpy.searchsorted(output, level)
        if above == 0 or above == len(output):
            raise ModelError(f"the swing sweep does not reach {level:+.1f} V")
        rise = inputs[above] - inputs[above - 1]
        if rise <= 0:
            raise ModelError(f"the ota's input does not rise with its output near {level:+.1f} V")
        gains.append((output[above] - output[above - 1]) / rise)
    return min(gains)


def swing_limit(output, inputs):
    """The differential output at which the ota's incremental gain, taken between neighbouring
    points of the sweep, falls to SWING_GAIN_DB, on the side where that comes first; the sweep's
    own reach on a side where it never does, and zero where the gain beside zero output is
    already below it."""
    output = numpy.asarray(output, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    order = numpy.argsort(output)
    output, inputs = output[order], inputs[order]
    if len(output) < 3 or output[0] >= 0 or output[-1] <= 0:
        raise ModelError("the swing sweep does not reach both sides of zero")
    middles = (output[1:] + output[:-1]) / 2
    rises = numpy.diff(inputs)
    gains = numpy.full(len(rises), -numpy.inf)
    rising = rises > 0
    gains[rising] = 20 * numpy.log10(numpy.abs(numpy.diff(output)[rising]) / rises[rising])
    limits = []
    for side in (1, -1):
        walk = [index for index in numpy.argsort(side * middles) if side * middles[index] > 0]
        level = output.max() if side > 0 else -output.min()
        previous = None
        for index in walk:
            if gains[index] < SWING_GAIN_DB:
                if previous is None:
                    level = 0.0
                    break
                share = (gains[previous] - SWING_GAIN_DB) / (gains[previous] - gains[index])
                share = min(max(share, 0.0), 1.0)
                level = abs(middles[previous] + share * (middles[index] - middles[previous]))
                break
            previous = index
        limits.append(level)
    return min(limits)


def closed_loop_poles(crossover_hz, margin_deg):
    """Time constants of the closed loop whose open loop has an integrator crossing at
    crossover_hz and a second pole that leaves margin_deg of phase margin."""
    if crossover_hz <= 0 or not 0 < margin_deg < 180:
        raise ModelError(f"loop crossover {crossover_hz} Hz or margin {margin_deg} deg is out of range")
    margin = min(margin_deg, MARGIN_CAP_DEG)
    crossover = 2 * math.pi * crossover_hz
    second = crossover / math.tan(math.radians(90 - margin))
    discriminant = second * second - 4 * crossover * second
    if discriminant < 0:
        raise ModelError(f"a {margin_deg:.1f} deg margin gives complex closed-loop poles,"
                         " which the model does not cover")
    root = math.sqrt(discriminant)
    return 2 / (second - root), 2 / (second + root)


def parameters(block_figures, swing):
    ota, loop, slew, noise = (block_figures[name] for name, _, _ in BLOCKS)
    gain = 10 ** (ota["gain_db"] / 20)
    a2, a4, residual = fit_fall(swing[:, 1], swing[:, 2], gain)
    tau1, tau2 = closed_loop_poles(loop["x8_fc_mhz"] * 1e6, loop["x8_pm_deg"])
    gain_fs = full_scale_gain(swing[:, 1], swing[:, 2])
    limit = swing_limit(swing[:, 1], swing[:, 2])
    return {
        "gain_db": ota["gain_db"],
        "fall_a2": a2,
        "fall_a4": a4,
        "tau1_ns": tau1 * 1e9,
        "tau2_ns": tau2 * 1e9,
        "slew_v_per_us": slew["slew_v_per_us"],
        "noise_sampling_uv": noise["phase1_uv"],
        "noise_amplifying_uv": noise["phase2_uv"],
        "swing_v": limit,
        "flicker_nv_1k": noise["flicker_nv_1k"],
    }, {
        "gain_fs_db": 20 * math.log10(gain_fs),
        "fit_residual_uv": residual * 1e6,
        "x8_fc_mhz": loop["x8_fc_mhz"],
        "x8_pm_deg": loop["x8_pm_deg"],
    }


def planned():
    """Ideal output and sign of every judged conversion of the stimulus, in order."""
    return [(output, False) for output in OUTPUTS] + [(PAIR_OUTPUT, True)]


def stimulus(supply):
    """The same clocks, chop and inputs as SPICE sources and as the model testbench's table."""
    first = math.floor((RELEASE - 10e-9) / PERIOD) + 3
    chop_from = len(OUTPUTS) - 2
    changes = [(0.0, TAP_CM, TAP_CM, 0)]
    for index, (output, crossed) in enumerate(planned()):
        when = (first + index) * PERIOD + 10e-9 - 150e-9
        changes.append((when, TAP_CM + output / 16, TAP_CM - output / 16, int(index >= chop_from)))
    stop = (first + len(planned())) * PERIOD + 20e-9

    def pwl(column, scale=1.0):
        points = [f"0 {changes[0][column] * scale:.6f}"]
        for change in changes[1:]:
            when = change[0]
            points.append(f"{when * 1e9:.3f}n {points[-1].split()[1]}")
            points.append(f"{when * 1e9 + 1:.3f}n {change[column] * scale:.6f}")
        return " ".join(points)

    spice = "\n".join([
        f".param tstop={stop * 1e9:.3f}n",
        f"vphi1 phi1_src 0 pulse(0 {{vdd}} 10n 1n 1n 229n {PERIOD * 1e9:.0f}n)",
        f"vphi2 phi2_src 0 pulse(0 {{vdd}} 250n 1n 1n 239n {PERIOD * 1e9:.0f}n)",
        f"vrst rst_src 0 pwl(0 0 {RELEASE * 1e9:.3f}n 0 {RELEASE * 1e9 + 1:.3f}n {{vdd}})",
        "vgain gain_src 0 {vdd}",
        f"vchop chop_src 0 pwl({pwl(3, supply)})",
        f"vinp_source vinp 0 pwl({pwl(1)})",
        f"vinn_source vinn 0 pwl({pwl(2)})",
    ]) + "\n"
    table = [f"{PERIOD * 1e9:.3f} {RELEASE * 1e9:.3f} {stop * 1e9:.3f} {supply:.4f} 1"]
    table.append(f"0 {changes[0][1]:.6f} {changes[0][2]:.6f} {changes[0][3]}")
    table += [f"{when * 1e9 + 0.5:.3f} {inp:.6f} {inn:.6f} {chop}"
              for when, inp, inn, chop in changes[1:]]
    return spice, "\n".join(table) + "\n"


def x8_conversions(wave):
    return [conversion for conversion in measure.conversions(wave)
            if conversion["ready"] and conversion["range"]]


def agreement(model, transistors, signs):
    """Worst difference of the settled x8 outputs, in % of the 1.6 V full scale, with the
    conversions paired by their start. Both views of a conversion must report the sign that signs
    gives for its place."""
    expected = len(signs)
    if len(transistors) != expected or len(model) != expected:
        raise ModelError(f"{len(transistors)} transistor and {len(model)} model x8 conversions,"
                         f" not {expected} each")
    worst = 0.0
    pairs = []
    for conversion, crossed in zip(sorted(transistors, key=lambda found: found["start"]), signs):
        when = f"{conversion['start'] * 1e6:.3f} us"
        partner = next((other for other in model
                        if abs(other["start"] - conversion["start"]) < 50e-9), None)
        if partner is None:
            raise ModelError(f"no model conversion starts near {when}")
        if conversion.get("sign") is None or partner.get("sign") is None:
            raise ModelError(f"the conversion at {when} has no sign")
        if partner["sign"] != conversion["sign"]:
            raise ModelError(f"the model reports sign {int(partner['sign'])} and the transistors"
                             f" {int(conversion['sign'])} at {when}")
        if conversion["sign"] != crossed:
            raise ModelError(f"the conversion at {when} reports sign {int(conversion['sign'])},"
                             f" planned {int(crossed)}")
        difference = 100 * abs(partner["vout"] - conversion["vout"]) / measure.FULL_SCALE
        pairs.append((conversion["vout"], partner["vout"], difference, int(conversion["sign"])))
        worst = max(worst, difference)
    return worst, pairs


def sfdr_db(samples, cycles):
    """Spurious-free dynamic range of a coherent record: the signal's bin against the largest
    other bin above DC."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ModelError(f"a spectrum needs at least 64 samples, not {samples.size}")
    if not numpy.all(numpy.isfinite(samples)):
        raise ModelError("the record holds non-finite samples")
    if not 0 < cycles < len(samples) // 2 or math.gcd(cycles, len(samples)) != 1:
        raise ModelError(f"{cycles} cycles in {len(samples)} samples is not coherent")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    spur = float(others.max())
    if signal <= 0 or spur <= 0:
        raise ModelError("the spectrum has no signal or no floor")
    return 10 * math.log10(signal / spur)


def run_model(folder, bench, arguments):
    """Compiles and runs one testbench around the model in Icarus."""
    binary = os.path.join(folder, f"{bench}.vvp")
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    sources.append(os.path.join(ROOT, "benches", f"{bench}.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}: {result.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"fatal|error", log, re.IGNORECASE):
        raise ModelError(f"{bench} failed: {log.strip()[-300:]}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params-only", action="store_true")
    options = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        # block runs
        block_figures = {}
        for name, source, needed in BLOCKS:
            block_figures[name] = run_block(name, source, needed, os.path.join(folder, name),
                                            header, netlist)
        swing = read_columns(os.path.join(folder, "ota", "swing.dat"), 3)
        values, notes = parameters(block_figures, swing)
        with open(os.path.join(folder, "model_params.txt"), "w") as handle:
            for name, value in values.items():
                handle.write(f"{name} {value:.9g}\n")
        for name, value in list(values.items()) + list(notes.items()):
            print(f"{name} = {value:.6g}")
        if options.params_only:
            return 0

        # the same stimulus through the transistors and the model
        spice, table = stimulus(supply)
        stage_folder = os.path.join(folder, "stage")
        os.makedirs(stage_folder, exist_ok=True)
        with open(os.path.join(stage_folder, "stimulus.spice"), "w") as handle:
            handle.write(spice)
        with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
            handle.write(table)
        run_deck("stage", "benches/model_stage.sp", stage_folder, header, netlist)
        run_model(folder, "model_tb", ["+stimulus=stimulus.txt", "+waveform=model.dat",
                                       "+model_params=model_params.txt", "+model_noise=0"])
        transistors = x8_conversions(measure.load(os.path.join(stage_folder, "stage.dat")))
        model = x8_conversions(measure.load(os.path.join(folder, "model.dat")))
        worst, pairs = agreement(model, transistors, [crossed for _, crossed in planned()])
        with open(os.path.join(folder, "agreement.txt"), "w") as handle:
            handle.write("transistors_v model_v difference_pct_fs sign\n")
            for pair in pairs:
                handle.write("%.6f %.6f %.5f %d\n" % pair)

        # the model's spectrum, noise included
        run_model(folder, "model_sine_tb", [f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}",
                                            f"+amplitude={SINE_AMPLITUDE}", f"+vdd={supply}",
                                            "+output=sine.txt", "+model_params=model_params.txt",
                                            "+model_seed=1"])
        record = read_record(os.path.join(folder, "sine.txt"), SINE_SAMPLES)
        spectrum = sfdr_db(record, SINE_CYCLES)
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"conversions = {len(pairs)}")
    print(f"error_pct_fs = {worst:.6g}")
    print(f"sfdr_db = {spectrum:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
