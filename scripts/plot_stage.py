#!/usr/bin/env python3
"""Draw the stage bench's waveform: differential input times gain, output, range and ready."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, "benches")
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        wave = measure.load(args.table)
    except measure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    time = [t * 1e6 for t in wave["time"]]
    vout = [p - n for p, n in zip(wave["voutp"], wave["voutn"])]
    vocm = [(p + n) / 2 for p, n in zip(wave["voutp"], wave["voutn"])]
    kept, problems = measure.judged(measure.conversions(wave))
    start = max(0.0, (kept[0]["start"] * 1e6 - 1.5) if kept else time[0])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 4.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, vout, color="tab:blue", linewidth=0.8, label="voutp - voutn")
    top.plot(time, vocm, color="tab:gray", linewidth=0.8, label="output common mode")
    top.plot([c["read"] * 1e6 for c in kept], [c["ideal"] for c in kept], "o",
             markerfacecolor="none", color="tab:red", label="gain x sampled input")
    top.set_ylabel("V")
    top.set_ylim(-1.1, 1.1)
    top.grid(True, linewidth=0.3)
    top.legend(loc="lower left", fontsize=7, ncol=3)
    if args.title:
        top.set_title(args.title, fontsize=9)

    supply = max(wave["vdd"])
    bottom.plot(time, [v / supply for v in wave["ready"]], color="tab:green", linewidth=0.8,
                label="ready")
    bottom.plot(time, [v / supply + 1.2 for v in wave["range"]], color="tab:purple",
                linewidth=0.8, label="range (x8 high)")
    bottom.set_yticks([])
    bottom.set_ylim(-0.2, 2.6)
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7, ncol=2)
    bottom.set_xlim(start, time[-1])

    figure.tight_layout()
    figure.savefig(args.png)
    for problem in problems:
        print(f"plot: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
