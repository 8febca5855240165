"""Capacitance from the OTA's summing nodes to its outputs, read from an extracted netlist.

Usage: python3 benches/coupling.py NETLIST [CELL]

In the stage the OTA's vinn is sum_p, whose feedback capacitor goes to voutp, and vinp is sum_n
with voutn, so vinn-voutp and vinp-voutn add to Cf (own), while vinp-voutp and vinn-voutn take
from it (cross). Prints each pair in fF, own_ff as the larger own pair and cross_ff likewise.
"""
import re
import sys

OWN = (("vinn", "voutp"), ("vinp", "voutn"))
CROSS = (("vinp", "voutp"), ("vinn", "voutn"))
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)f?", text.lower())
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def lines_of(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def couplings(text, cell):
    inside = False
    ports = None
    pairs = {}
    capacitors = 0
    for line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = words[2:]
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line {line!r} is short")
            capacitors += 1
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    missing = {net for pair in OWN + CROSS for net in pair} - set(ports)
    if missing:
        raise NetlistError(f"{cell} has no port {', '.join(sorted(missing))}")
    if capacitors == 0:
        raise NetlistError(f"{cell} holds no capacitor, so it is not an extracted netlist")
    return {pair: pairs.get(frozenset(pair), 0.0) * 1e15 for pair in OWN + CROSS}


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    cell = argv[2] if len(argv) == 3 else "ota_core"
    try:
        with open(argv[1]) as handle:
            found = couplings(handle.read(), cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"coupling: {error}")
    for (a, b), femto in found.items():
        print(f"{a}_{b}_ff = {femto:.6g}")
    print(f"own_ff = {max(found[pair] for pair in OWN):.6g}")
    print(f"cross_ff = {max(found[pair] for pair in CROSS):.6g}")


if __name__ == "__main__":
    main(sys.argv)
