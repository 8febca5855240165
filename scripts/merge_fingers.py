"""Merge the parallel fingers of an extracted netlist into one device each, as the schematic draws them.

Usage: python3 scripts/merge_fingers.py EXTRACTED.spice OUT.spice

Magic writes one MOS device a finger. Fingers of one model, length and finger width whose gate,
bulk and pair of diffusion nets agree are one device of nf fingers: W is their sum, and each
diffusion net keeps the junction area and perimeter of every finger that touches it. Every
other line (capacitors, resistors, MIM devices) is copied as it is.
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{text!r} is not a number in {line!r}") from None


def merge(text):
    out = []
    groups = {}
    order = []
    devices = 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's extraction")
        if len(words) < 6 or not words[0][0] in "Xx" or not MOS.match(words[5]):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"parameter {word!r} has no value in {line!r}")
            name, value = word.split("=", 1)
            params[name.lower()] = number(value, line)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"device without w or l: {line!r}")
        nf = params.get("nf", 1.0)
        if nf != 1.0:
            raise NetlistError(f"device already of {nf:g} fingers: {line!r}")
        devices += 1
        pair = tuple(sorted((drain, source)))
        key = (model, pair, gate, bulk, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"fingers": 0, "area": {}, "perimeter": {}, "index": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + params.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + params.get(perimeter, 0.0)
    if devices == 0:
        raise NetlistError("no MOS device found")
    for number_, key in enumerate(order):
        model, (drain, source), gate, bulk, length, width = key
        group = groups[key]
        fingers = group["fingers"]
        if drain == source:
            # both diffusions on one net: the two sums are that net's, shared evenly
            area = group["area"][drain] / 2
            perimeter = group["perimeter"][drain] / 2
            geometry = (area, perimeter, area, perimeter)
        else:
            geometry = (group["area"][drain], group["perimeter"][drain],
                        group["area"][source], group["perimeter"][source])
        values = " ".join(f"{name}={value:.6g}" for name, value in zip(GEOMETRY, geometry))
        out[group["index"]] = (f"XF{number_} {drain} {gate} {source} {bulk} {model} {values} "
                               f"w={width * fingers:.6g} l={length:.6g} nf={fingers}")
    return "\n".join(out) + "\n", devices, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        with open(argv[1]) as handle:
            text, before, after = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers merged by scripts/merge_fingers.py: "
                     f"{before} fingers, {after} devices\n")
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
