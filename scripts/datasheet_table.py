#!/usr/bin/env python3
"""Electrical characteristics of the datasheet as a Markdown table, from signoff's values.csv.

Usage: python3 scripts/datasheet_table.py SCHEMATIC.csv EXTRACTED.csv

Each cell gives the least value, the value at tt and the greatest value over the five corners
(and over every case of a row's conditions).  The model column takes the extracted run's model
rows.  A row that a file lacks is shown as a dash; a garbled file fails.
"""
import csv
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# row, its name in the table, conditions, limit, the row whose value the model takes
ROWS = (
    ("ota_gain", "OTA DC gain", "0.9 V output common mode", "85 dB min", "model_gain"),
    ("x8_pm", "x8 loop phase margin", "amplifying phase", "60 deg min", None),
    ("x2_pm", "x2 loop phase margin", "amplifying phase", "60 deg min", None),
    ("cm_pm", "OTA common-mode loop phase margin", "amplifying phase", "45 deg min", None),
    ("boost_n_pm", "NMOS booster loop phase margin", "", "45 deg min", None),
    ("boost_p_pm", "PMOS booster loop phase margin", "", "45 deg min", None),
    ("boost_n_cm_pm", "NMOS booster common-mode phase margin", "", "45 deg min", None),
    ("boost_p_cm_pm", "PMOS booster common-mode phase margin", "", "45 deg min", None),
    ("startup", "bias start-up time", "ramps of 0, 1 and 100 us", "10 us max", None),
    ("startup_off", "start-up branch current", "of the reference current", "1 % max", None),
    ("settling", "x8 settling, 0.5 V step to 0.02%", "1 pF load a side", "200 ns max", None),
    ("noise", "input-referred noise, x8", "125 C, both phases, 1 kohm tap whose own noise is left out",
     "120 uV max", None),
    ("gain_error_x8", "x8 gain error", "tt, mean and 3 sigma of 30", "+-0.5 % max", None),
    ("gain_error_x2", "x2 gain error", "tt, mean and 3 sigma of 30", "+-0.5 % max", None),
    ("gain_error_top_x8", "x8 gain error, upper tap near vdd", "20 mV below vdd, nominal", "+-0.5 % max",
     None),
    ("gain_error_top_x2", "x2 gain error, upper tap near vdd", "20 mV below vdd, nominal", "+-0.5 % max",
     None),
    ("output_cm", "output common mode less 0.9 V", "end of each phase 2", "+-30 mV max", None),
    ("power", "supply power", "2 MHz, tt", "5 mW max", None),
    ("function", "worst settled output error", "x8 and x2, from power-up", "0.5 % FS max", None),
    ("ota_offset", "OTA input offset, sigma", "tt, 30 samples", "1.5 mV max", None),
    ("model_agreement", "model against transistors, x8", "settled outputs, one chopped pair", "0.1 % FS max",
     "model_agreement"),
    ("sfdr", "SFDR at 1.6 Vpp differential", "model, coherent sine", "72 dB min (stretch)", "sfdr"),
    ("chop_function", "chopped mode, output times its sign", "x8 and x2 pairs, range change", "0.5 % FS max",
     None),
    ("chop_offset", "chopped mode, residual offset of a pair", "x8, 0 V, input-referred", "+-20 uV max",
     None),
    ("chop_overlap", "straight and crossed switches on together", "reset included", "0 ns max", None),
)


class TableError(Exception):
    pass


def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path} line {number} is garbled")
        values.setdefault(name, []).append((where, value))
    if not values:
        raise TableError(f"{path} holds no rows")
    return values


def summary(entries):
    """Least, typical (the tt entries' worst by magnitude) and greatest value."""
    if not entries:
        return None
    numbers = [value for _, value in entries]
    typical = [value for where, value in entries if where.split()[0].split(",")[0] == "tt"]
    middle = max(typical, key=abs) if typical else None
    return min(numbers), middle, max(numbers)


def cell(entries):
    found = summary(entries)
    if found is None:
        return "-"
    low, middle, high = found
    if len(entries) > 1 and all(where.startswith("tt") for where, _ in entries):
        return f"{low:+.4g} to {high:+.4g}"
    if low == high:
        return f"{low:.4g}"
    middle_text = f"{middle:.4g}" if middle is not None else "-"
    return f"{low:.4g} / {middle_text} / {high:.4g}"


def table(schematic, extracted):
    lines = ["| characteristic | conditions | limit | schematic | extracted | model |",
             "|---|---|---|---|---|---|"]
    for name, label, conditions, limit, model_row in ROWS:
        model_cell = cell(extracted.get(model_row, [])) if model_row else "-"
        if name in ("model_agreement", "sfdr"):
            lines.append(f"| {label} | {conditions} | {limit} | - | - | {model_cell} |")
            continue
        lines.append(f"| {label} | {conditions} | {limit} | {cell(schematic.get(name, []))}"
                     f" | {cell(extracted.get(name, []))} | {model_cell} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(read(argv[0]), read(argv[1])), end="")
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
