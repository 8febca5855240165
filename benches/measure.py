#!/usr/bin/env python3
"""Figures of the whole-stage benches, from the waveforms that a deck wrote with wrdata.

Every deck writes one table per transient with `set wr_singlescale` and `set wr_vecnames`,
holding the columns named in SIGNALS.  A conversion starts at a phi1 rising edge at the pin, its
input is the source value at the phi1 falling edge, and its output is read 2 ns before phi2
falls.  The range it must use is the gain pin as it stood at the phi1 edge two before its own,
because the pin passes two synchroniser flops and the range register.
"""
import argparse
import math
import re
import sys

SIGNALS = ("time", "vdd", "phi1", "phi2", "gain", "range", "ready",
           "vinp", "vinn", "voutp", "voutn")
FULL_SCALE = 1.6
OUTPUT_CM = 0.9
READ_BEFORE_FALL = 2e-9
GAINS = {True: 8.0, False: 2.0}
TWINS = (("xdut.p1d_s", "xdut.p1d_c"), ("xdut.p1dx_s", "xdut.p1dx_c"))
# the twins' overlap is judged once the supply has reached this share of its final value
SUPPLY_UP = 0.95
# a conversion whose sampled differential input is smaller than this is a 0 V conversion
ZERO_INPUT = 1e-4


class MeasureError(Exception):
    pass


def load(path, needed=SIGNALS):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 3:
        raise MeasureError(f"{path} holds fewer than three points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} time does not increase")
    return columns


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no data at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def conversions(wave):
    """Every conversion whose phase 2 ends inside the table."""
    time = wave["time"]
    supply = max(wave["vdd"])
    level = supply / 2
    starts = crossings(time, wave["phi1"], level, True)
    sample_edges = crossings(time, wave["phi1"], level, False)
    ends = crossings(time, wave["phi2"], level, False)
    found = []
    for index, start in enumerate(starts):
        sample = next((edge for edge in sample_edges if edge > start), None)
        end = next((edge for edge in ends if sample is not None and edge > sample), None)
        if end is None or (index + 1 < len(starts) and end > starts[index + 1]):
            continue
        read = end - READ_BEFORE_FALL
        vin = value_at(time, wave["vinp"], sample) - value_at(time, wave["vinn"], sample)
        voutp = value_at(time, wave["voutp"], read)
        voutn = value_at(time, wave["voutn"], read)
        pin = None
        if index >= 2:
            pin = value_at(time, wave["gain"], starts[index - 2] - 1e-9) > level
        sign = None
        if "sign" in wave:
            sign = value_at(time, wave["sign"], read) > level
        found.append({
            "index": index,
            "start": start,
            "read": read,
            "vin": vin,
            "vout": voutp - voutn,
            "vocm": (voutp + voutn) / 2,
            "range": value_at(time, wave["range"], read) > level,
            "ready": value_at(time, wave["ready"], read) > level,
            "expected_range": pin,
            "sign": sign,
        })
    return found


def judged(found):
    """Conversions while ready is high, each checked against the delayed gain pin."""
    kept, problems = [], []
    for conversion in found:
        if not conversion["ready"]:
            continue
        expected = conversion["expected_range"]
        if expected is None:
            problems.append(f"conversion {conversion['index']} is ready before two phi1 edges")
            continue
        if conversion["range"] != expected:
            problems.append(
                f"conversion {conversion['index']} reports range {int(conversion['range'])}"
                f" where the gain pin gives {int(expected)}")
            continue
        ideal = GAINS[expected] * conversion["vin"]
        if abs(ideal) > FULL_SCALE / 2 * 1.05:
            continue
        kept.append({**conversion, "gain": GAINS[expected], "ideal": ideal})
    return kept, problems


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def stage(wave, planned_x8, planned_x2):
    kept, problems = judged(conversions(wave))
    counts = {8.0: 0, 2.0: 0}
    for conversion in kept:
        counts[conversion["gain"]] += 1
    if counts[8.0] != planned_x8 or counts[2.0] != planned_x2:
        problems.append(f"judged {counts[8.0]} x8 and {counts[2.0]} x2 conversions,"
                        f" planned {planned_x8} and {planned_x2}")
    figures = {}
    if kept:
        errors = [conversion["vout"] - conversion["ideal"] for conversion in kept]
        figures["error_pct_fs"] = abs(worst(errors)) / FULL_SCALE * 100
        figures["vocm_err_mv"] = worst([c["vocm"] - OUTPUT_CM for c in kept]) * 1000
        figures["power_mw"] = power(wave, kept[0]["start"], kept[-1]["start"]) * 1000
        figures.update(swing(kept))
    if problems:
        figures["error_pct_fs"] = 100.0
        figures.setdefault("vocm_err_mv", 1000.0)
    return figures, problems


def swing(kept):
    """Each range's output offset, from its 0 V conversions, and the worst error left after it.

    The error left is what gain and output swing add beyond the offset, as a share of full
    scale: the figure that shows whether a full-scale output stays clear of the cascodes'
    headroom.  A range without a 0 V conversion gives no offset, and the error left is then
    100% rather than absent.
    """
    figures, offsets = {}, {}
    for gain, name in ((8.0, "offset_x8_mv"), (2.0, "offset_x2_mv")):
        zeros = [c["vout"] - c["ideal"] for c in kept
                 if c["gain"] == gain and abs(c["vin"]) < ZERO_INPUT]
        if zeros:
            offsets[gain] = sum(zeros) / len(zeros)
            figures[name] = offsets[gain] * 1000
    if set(offsets) != {c["gain"] for c in kept}:
        figures["swing_error_pct_fs"] = 100.0
    else:
        left = [c["vout"] - c["ideal"] - offsets[c["gain"]] for c in kept]
        figures["swing_error_pct_fs"] = abs(worst(left)) / FULL_SCALE * 100
    return figures


def power(wave, start, stop):
    """Mean supply power over whole clock periods, from the current drawn out of the supply."""
    if "isupply" not in wave:
        raise MeasureError("the table has no isupply column")
    if stop <= start:
        raise MeasureError("power needs at least two conversions")
    time, current, supply = wave["time"], wave["isupply"], wave["vdd"]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        middle = (left + right) / 2
        total += value_at(time, current, middle) * value_at(time, supply, middle) * (right - left)
    return total / (stop - start)


def settle(wave, band):
    """Time from the long phase 2's rising edge at the pin until the output stays in band."""
    found = conversions(wave)
    kept, problems = judged(found)
    if len(kept) != 1 or kept[0]["gain"] != 8.0:
        problems.append(f"expected one judged x8 conversion, found {len(kept)}")
        return {"t_ns": 1e4}, problems
    conversion = kept[0]
    time, vout = wave["time"], [p - n for p, n in zip(wave["voutp"], wave["voutn"])]
    supply = max(wave["vdd"])
    rise = [edge for edge in crossings(time, wave["phi2"], supply / 2, True)
            if conversion["start"] < edge < conversion["read"]]
    if len(rise) != 1:
        raise MeasureError("no single phi2 rising edge in the judged conversion")
    final = conversion["vout"]
    last_out = rise[0]
    for index, when in enumerate(time):
        if rise[0] <= when <= conversion["read"] and abs(vout[index] - final) > band:
            last_out = when
    return {"t_ns": (last_out - rise[0]) * 1e9, "step_v": final}, problems


def on_intervals(time, enable, complement, level):
    """Spans in which a transmission gate conducts: its enable above level or its complement
    below it."""
    on = [high > level or low < level for high, low in zip(enable, complement)]
    spans, start = [], None
    for index, state in enumerate(on):
        if state and start is None:
            start = time[0] if index == 0 else crossing_time(time, enable, complement, level, index)
        elif not state and start is not None:
            spans.append((start, crossing_time(time, enable, complement, level, index)))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def crossing_time(time, enable, complement, level, index):
    """Where the gate changed state between points index - 1 and index, taken from whichever of
    its two lines crossed level there, the later one if both did."""
    found = []
    for values in (enable, complement):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    if not found:
        raise MeasureError(f"no crossing near {time[index]:.4g} s")
    return max(found)


def overlap(wave, twins):
    """The twins' worst overlap in seconds once the supply is up: the longest time that both
    conduct, or, where they never do together, minus the shortest gap between one turning off
    and the other turning on."""
    supply = max(wave["vdd"])
    up = next((index for index, value in enumerate(wave["vdd"]) if value >= SUPPLY_UP * supply), None)
    if up is None or up >= len(wave["time"]) - 2:
        raise MeasureError("the supply never comes up")
    time = wave["time"][up:]
    worst = None
    for straight, crossed in twins:
        spans = []
        for name in (straight, crossed):
            if name not in wave or f"{name}_b" not in wave:
                raise MeasureError(f"the table lacks {name} or {name}_b")
            found = on_intervals(time, wave[name][up:], wave[f"{name}_b"][up:], supply / 2)
            if not found:
                raise MeasureError(f"{name} never turns on")
            spans.append(found)
        for first in spans[0]:
            for second in spans[1]:
                shared = min(first[1], second[1]) - max(first[0], second[0])
                worst = shared if worst is None else max(worst, shared)
    return worst


def chop(wave, planned_x8, planned_x2):
    """Conversions in the chopped mode, each times its reported sign against the gain times its
    input, the residual offset of the x8 pairs at 0 V, and the twins' overlap.

    A pair is a straight conversion followed by a crossed one of the same range and input.  Its
    de-chopped output is half their difference, and at 0 V input what is left of it is the
    residual offset, given input-referred at x8.
    """
    kept, problems = judged(conversions(wave))
    if any(conversion["sign"] is None for conversion in kept):
        raise MeasureError("the table has no sign column")
    figures = {}
    errors = []
    for conversion in kept:
        polarity = -1.0 if conversion["sign"] else 1.0
        errors.append(polarity * conversion["vout"] - conversion["ideal"])
    pairs = []
    for first, second in zip(kept, kept[1:]):
        if (second["index"] == first["index"] + 1 and not first["sign"] and second["sign"]
                and first["gain"] == second["gain"] and abs(first["vin"] - second["vin"]) < ZERO_INPUT):
            pairs.append((first, second))
    counts = {gain: sum(1 for first, _ in pairs if first["gain"] == gain) for gain in (8.0, 2.0)}
    if counts[8.0] != planned_x8 or counts[2.0] != planned_x2:
        problems.append(f"found {counts[8.0]} x8 and {counts[2.0]} x2 pairs,"
                        f" planned {planned_x8} and {planned_x2}")
    residuals = [(first["vout"] - second["vout"]) / 2 for first, second in pairs
                 if first["gain"] == 8.0 and abs(first["vin"]) < ZERO_INPUT]
    if not residuals:
        problems.append("no x8 pair at 0 V")
    if errors:
        figures["error_pct_fs"] = abs(worst(errors)) / FULL_SCALE * 100
    if residuals:
        figures["offset_uv"] = worst(residuals) / 8.0 * 1e6
    figures["pairs"] = len(pairs)
    figures["overlap_ns"] = overlap(wave, TWINS) * 1e9
    if problems:
        figures["error_pct_fs"] = 100.0
        figures["offset_uv"] = 1e6
    return figures, problems


def plus_minus(wave, gain):
    kept, problems = judged(conversions(wave))
    chosen = [c for c in kept if c["gain"] == gain]
    plus = [c for c in chosen if c["vin"] > 0]
    minus = [c for c in chosen if c["vin"] < 0]
    if len(plus) != 1 or len(minus) != 1:
        problems.append(f"expected one plus and one minus x{gain:g} conversion,"
                        f" found {len(plus)} and {len(minus)}")
        return None, None, problems
    return plus[0], minus[0], problems


def gainerr(wave, gain):
    plus, minus, problems = plus_minus(wave, gain)
    if problems:
        return 100.0, problems
    measured = plus["vout"] - minus["vout"]
    ideal = gain * (plus["vin"] - minus["vin"])
    return (measured / ideal - 1) * 100, problems


def offset(wave, gain):
    """Output offset in mV: what the plus and minus conversions share beyond gain times input."""
    plus, minus, problems = plus_minus(wave, gain)
    if problems:
        return 1000.0, problems
    shared = (plus["vout"] + minus["vout"]) / 2 - gain * (plus["vin"] + minus["vin"]) / 2
    return shared * 1000, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="bench", required=True)
    run = sub.add_parser("stage")
    run.add_argument("table")
    run.add_argument("--x8", type=int, required=True)
    run.add_argument("--x2", type=int, required=True)
    run = sub.add_parser("settle")
    run.add_argument("table")
    run.add_argument("--band", type=float, default=100e-6)
    run = sub.add_parser("gainerr")
    run.add_argument("table")
    run = sub.add_parser("chop")
    run.add_argument("table")
    run.add_argument("--x8-pairs", type=int, required=True)
    run.add_argument("--x2-pairs", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        if args.bench == "stage":
            figures, problems = stage(load(args.table, SIGNALS + ("isupply",)), args.x8, args.x2)
        elif args.bench == "chop":
            needed = SIGNALS + ("sign",) + tuple(f"{name}{suffix}" for pair in TWINS
                                                 for name in pair for suffix in ("", "_b"))
            figures, problems = chop(load(args.table, needed), args.x8_pairs, args.x2_pairs)
        elif args.bench == "settle":
            figures, problems = settle(load(args.table), args.band)
        else:
            figures, problems = {}, []
            wave = load(args.table)
            for name, gain in (("x8_pct", 8.0), ("x2_pct", 2.0)):
                figures[name], found = gainerr(wave, gain)
                problems += found
            figures["x8_offset_mv"], _ = offset(wave, 8.0)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"measure: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
