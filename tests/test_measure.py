import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PERIOD = 500e-9
STEP = 0.5e-9
SUPPLY = 1.8


def pulse(t, rise, fall):
    """Clock level with 1 ns edges, high from rise to fall."""
    if t < rise or t > fall + 1e-9:
        return 0.0
    if t < rise + 1e-9:
        return SUPPLY * (t - rise) / 1e-9
    if t > fall:
        return SUPPLY * (1 - (t - fall) / 1e-9)
    return SUPPLY


def make_wave(plan, ready_from=2, range_of=None, settle_tau=None, current=1e-3):
    """plan: one (vin, gain_pin, output_error) a conversion, gain_pin as it stands during it."""
    columns = {name: [] for name in measure.SIGNALS + ("isupply",)}
    count = len(plan)
    t = 0.0
    while t < count * PERIOD:
        slot = int(t // PERIOD)
        local = t - slot * PERIOD
        vin, _, error = plan[slot]
        pins = [p[1] for p in plan]
        expected = pins[slot - 2] if slot >= 2 else 0
        in_range = range_of(slot) if range_of else expected
        gain = 8.0 if in_range else 2.0
        phi2 = pulse(local, 250e-9, 490e-9)
        target = gain * vin + error
        if 250e-9 <= local <= 495e-9:
            if settle_tau:
                vout = target * (1 - math.exp(-(local - 250e-9) / settle_tau))
            else:
                vout = target
        else:
            vout = 0.0
        columns["time"].append(t)
        columns["vdd"].append(SUPPLY)
        columns["phi1"].append(pulse(local, 10e-9, 240e-9))
        columns["phi2"].append(phi2)
        columns["gain"].append(SUPPLY * plan[slot][1])
        columns["range"].append(SUPPLY * in_range)
        columns["ready"].append(SUPPLY if slot >= ready_from else 0.0)
        columns["vinp"].append(0.7 + vin / 2)
        columns["vinn"].append(0.7 - vin / 2)
        columns["voutp"].append(0.9 + vout / 2)
        columns["voutn"].append(0.9 - vout / 2)
        columns["isupply"].append(current)
        t += STEP
    return columns


def write(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(name if name in ("time", "isupply") else f"v({name})" for name in names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


STAGE_PLAN = [(0.0, 1, 0.0), (0.0, 1, 0.0),
              (0.05, 1, 0.0), (-0.1, 1, 0.004), (0.0, 0, 0.0),
              (0.02, 0, 0.0), (0.01, 0, 0.0), (0.2, 0, 0.0)]


def test_stage_known_error():
    figures, problems = measure.stage(make_wave(STAGE_PLAN), planned_x8=4, planned_x2=2)
    assert problems == []
    # 4 mV on a 1.6 V full scale
    assert figures["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_stage_skips_overrange():
    plan = STAGE_PLAN[:3] + [(0.25, 1, 0.5)] + STAGE_PLAN[3:]
    figures, problems = measure.stage(make_wave(plan), planned_x8=4, planned_x2=2)
    assert problems == []
    assert figures["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)


def test_stage_worst_common_mode_in_both_orders():
    for first, second in ((0.005, -0.012), (-0.012, 0.005)):
        wave = make_wave(STAGE_PLAN)
        for index, t in enumerate(wave["time"]):
            slot = int(t // PERIOD)
            shift = first if slot == 3 else second if slot == 6 else 0.0
            wave["voutp"][index] += shift
            wave["voutn"][index] += shift
        figures, _ = measure.stage(wave, planned_x8=4, planned_x2=2)
        assert figures["vocm_err_mv"] == pytest.approx(-12.0, rel=1e-3)


def test_stage_offsets_and_swing_error_in_both_orders():
    # 3 mV of x8 offset and -2 mV of x2 offset on every conversion, and beyond them
    # deviations of 1.6 and 0.8 mV, placed both ways round between the ranges; the pin
    # falls in the fifth slot, so the first four judged conversions are x8
    for x8_dev, x2_dev in ((-0.0016, 0.0008), (0.0008, -0.0016)):
        plan = [(0.0, 1, 0.0), (0.0, 1, 0.0),
                (0.0, 1, 0.003), (0.05, 1, 0.003), (-0.05, 0, 0.003 + x8_dev),
                (0.0, 0, 0.003), (0.0, 0, -0.002), (0.2, 0, -0.002 + x2_dev)]
        figures, problems = measure.stage(make_wave(plan), planned_x8=4, planned_x2=2)
        assert problems == []
        assert figures["offset_x8_mv"] == pytest.approx(3.0, rel=1e-3)
        assert figures["offset_x2_mv"] == pytest.approx(-2.0, rel=1e-3)
        # 1.6 mV of 1.6 V
        assert figures["swing_error_pct_fs"] == pytest.approx(0.1, rel=1e-3)
        # the offset stays in the whole error: 3 mV at worst in the first order, and
        # 3.8 mV (3 plus 0.8) in the second
        assert figures["error_pct_fs"] == pytest.approx(
            (3.0 if x8_dev < 0 else 3.8) / 1.6 / 10, rel=1e-3)


def test_stage_swing_error_fails_without_a_zero_conversion():
    # STAGE_PLAN has no 0 V conversion in x2
    figures, problems = measure.stage(make_wave(STAGE_PLAN), planned_x8=4, planned_x2=2)
    assert problems == []
    assert "offset_x2_mv" not in figures
    assert figures["swing_error_pct_fs"] == 100.0


def test_stage_fails_when_range_ignores_the_pin():
    wave = make_wave(STAGE_PLAN, range_of=lambda slot: 0)
    figures, problems = measure.stage(wave, planned_x8=4, planned_x2=2)
    assert figures["error_pct_fs"] == 100.0
    assert any("gain pin gives 1" in problem for problem in problems)


def test_stage_fails_on_a_missing_conversion():
    figures, problems = measure.stage(make_wave(STAGE_PLAN, ready_from=4),
                                      planned_x8=4, planned_x2=2)
    assert figures["error_pct_fs"] == 100.0
    assert problems


def test_settle_exponential():
    tau = 10e-9
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (0.0625, 1, 0.0)]
    figures, problems = measure.settle(make_wave(plan, ready_from=2, settle_tau=tau), 100e-6)
    assert problems == []
    expected = tau * math.log(0.5 / 100e-6) * 1e9
    assert figures["t_ns"] == pytest.approx(expected, abs=1.0)


def test_gainerr_sign_and_size():
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (0.09375, 1, 0.0015), (-0.09375, 1, -0.0015)]
    value, problems = measure.gainerr(make_wave(plan), 8.0)
    assert problems == []
    assert value == pytest.approx(0.2, rel=1e-3)
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (-0.09375, 1, 0.0015), (0.09375, 1, -0.0015)]
    value, _ = measure.gainerr(make_wave(plan), 8.0)
    assert value == pytest.approx(-0.2, rel=1e-3)


def test_offset_sign_and_size_in_both_orders():
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (0.09375, 1, 0.004), (-0.09375, 1, 0.002)]
    value, problems = measure.offset(make_wave(plan), 8.0)
    assert problems == []
    assert value == pytest.approx(3.0, rel=1e-3)
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (-0.09375, 1, -0.002), (0.09375, 1, -0.004)]
    value, _ = measure.offset(make_wave(plan), 8.0)
    assert value == pytest.approx(-3.0, rel=1e-3)


def test_offset_fails_without_a_minus_conversion():
    plan = [(0.0, 1, 0.0), (0.0, 1, 0.0), (0.09375, 1, 0.0), (0.09375, 1, 0.0)]
    value, problems = measure.offset(make_wave(plan), 8.0)
    assert problems
    assert value == 1000.0


GAINERR_PLAN = [(0.0, 1, 0.0), (0.0, 1, 0.0),
                (0.09375, 0, 0.0015), (-0.09375, 0, -0.0015),
                (0.375, 0, 0.00075), (-0.375, 0, -0.00075)]


@pytest.mark.parametrize("sign", [1, -1])
def test_gainerr_cli_reads_both_ranges_from_one_table(tmp_path, sign):
    # the pin falls two conversions ahead of the x2 pair, as the range register needs
    plan = [(vin, pin, sign * error) for vin, pin, error in GAINERR_PLAN]
    table = tmp_path / "gainerr.dat"
    write(table, make_wave(plan))
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "gainerr", str(table)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["x8_pct"]) == pytest.approx(sign * 0.2, rel=1e-3)
    assert float(figures["x2_pct"]) == pytest.approx(sign * 0.1, rel=1e-3)


def test_gainerr_fails_without_the_x2_pair():
    # a pin that never falls leaves every conversion in x8
    plan = [(vin, 1, error) for vin, _, error in GAINERR_PLAN[:4]]
    value, problems = measure.gainerr(make_wave(plan), 2.0)
    assert problems
    assert value == 100.0


def test_cli_prints_figures(tmp_path):
    table = tmp_path / "stage.dat"
    write(table, make_wave(STAGE_PLAN))
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "stage", str(table),
                           "--x8", "4", "--x2", "2"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "error_pct_fs = 0.25" in done.stdout


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column", "short"])
def test_cli_fails_on_bad_input(tmp_path, damage):
    table = tmp_path / "stage.dat"
    if damage != "missing":
        write(table, make_wave(STAGE_PLAN))
        lines = table.read_text().splitlines()
        if damage == "empty":
            lines = []
        elif damage == "garbled":
            lines[40] = lines[40].replace("e", "x", 1)
        elif damage == "column":
            lines[0] = lines[0].replace("ready", "readz")
        else:
            lines[41] = " ".join(lines[41].split()[:-1])
        table.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "stage", str(table),
                           "--x8", "4", "--x2", "2"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_pct_fs" not in done.stdout


def ramp(t, rise, fall, high=SUPPLY):
    """A line high from rise to fall with 1 ns linear edges, never high when rise is None."""
    if rise is None:
        return 0.0
    return pulse(t, rise, fall) * high / SUPPLY


def make_chop_wave(plan, reset_swap=None):
    """plan: one (vin, gain_pin, crossed, output_error) a conversion. The output is the gain
    times the input, inverted when crossed, plus output_error; sign follows from phi2's rise.
    reset_swap: (fall, rise) of a handover in the last conversion's phase 1, the crossed
    twins falling at fall and the straight ones rising at rise."""
    base = make_wave([(vin, pin, 0.0) for vin, pin, _, _ in plan])
    twins = [name for pair in measure.TWINS for name in pair]
    for name in twins:
        base[name], base[f"{name}_b"] = [], []
    base["sign"] = []
    for index, t in enumerate(base["time"]):
        slot = int(t // PERIOD)
        local = t - slot * PERIOD
        vin, _, crossed, error = plan[slot]
        gain = 8.0 if base["range"][index] > SUPPLY / 2 else 2.0
        if 250e-9 <= local <= 495e-9:
            vout = (-1 if crossed else 1) * gain * vin + error
            base["voutp"][index] = 0.9 + vout / 2
            base["voutn"][index] = 0.9 - vout / 2
        shown = crossed if local >= 250e-9 else (plan[slot - 1][2] if slot else False)
        base["sign"].append(SUPPLY if shown else 0.0)
        for group, (straight, cross) in enumerate(measure.TWINS):
            for name, wanted in ((straight, False), (cross, True)):
                on = ramp(local, 10e-9, 243e-9) if crossed == wanted else 0.0
                if reset_swap and slot == len(plan) - 1:
                    fall, rise = reset_swap
                    if wanted:
                        on = ramp(local, 10e-9, fall)
                    else:
                        on = ramp(local, rise, PERIOD)
                base[name].append(on)
                base[f"{name}_b"].append(SUPPLY - on)
    return base


# pairs at 0 V and +0.09375 V in x8, one straight x8 conversion, then an x2 pair
CHOP_PLAN = [(0.0, 1, False, 0.0), (0.0, 1, False, 0.0),
             (0.0, 1, False, 0.002), (0.0, 1, True, 0.0016),
             (0.09375, 1, False, 0.002), (0.09375, 0, True, 0.002),
             (0.05, 0, False, 0.002),
             (0.2, 0, False, 0.002), (0.2, 0, True, 0.002), (0.0, 0, False, 0.0)]


def test_chop_known_answers():
    figures, problems = measure.chop(make_chop_wave(CHOP_PLAN), planned_x8=2, planned_x2=1)
    assert problems == []
    # 2 mV of output error on 1.6 V
    assert figures["error_pct_fs"] == pytest.approx(0.125, rel=1e-3)
    # half of 0.4 mV, over 8
    assert figures["offset_uv"] == pytest.approx(25.0, rel=1e-3)
    assert figures["pairs"] == 3
    # each twin conducts for 233 ns of its own phase 1, and the other's comes a period later
    assert figures["overlap_ns"] == pytest.approx(-(500 - 233), abs=0.01)


def test_chop_offset_sign():
    plan = list(CHOP_PLAN)
    plan[2], plan[3] = (0.0, 1, False, 0.0016), (0.0, 1, True, 0.002)
    figures, _ = measure.chop(make_chop_wave(plan), planned_x8=2, planned_x2=1)
    assert figures["offset_uv"] == pytest.approx(-25.0, rel=1e-3)


def test_chop_worst_error_in_both_orders():
    for first, second in ((0.004, -0.001), (-0.001, 0.004)):
        plan = list(CHOP_PLAN)
        plan[4] = (0.09375, 1, False, first)
        plan[8] = (0.2, 0, True, second)
        figures, _ = measure.chop(make_chop_wave(plan), planned_x8=2, planned_x2=1)
        assert figures["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)


def test_chop_wrong_sign_fails_the_error():
    # a crossed conversion that reports sign 0 reads as the gain times minus the input
    plan = list(CHOP_PLAN)
    plan[5] = (0.09375, 0, True, 0.0)
    wave = make_chop_wave(plan)
    for index, t in enumerate(wave["time"]):
        if int(t // PERIOD) == 5 and t - 5 * PERIOD >= 250e-9:
            wave["sign"][index] = 0.0
    figures, problems = measure.chop(wave, planned_x8=2, planned_x2=1)
    assert figures["error_pct_fs"] == 100.0
    assert any("pairs" in problem for problem in problems)


def test_chop_broken_pair_fails():
    # a range run that starts crossed leaves the x2 conversions unpaired
    plan = list(CHOP_PLAN)
    plan[7], plan[8] = (0.2, 0, True, 0.002), (0.2, 0, False, 0.002)
    figures, problems = measure.chop(make_chop_wave(plan), planned_x8=2, planned_x2=1)
    assert problems
    assert figures["error_pct_fs"] == 100.0


@pytest.mark.parametrize("fall, rise, expected", [(150e-9, 150.5e-9, -0.5), (150.5e-9, 150e-9, 0.5),
                                                  (150e-9, 152e-9, -2.0)])
def test_chop_overlap_at_a_reset_handover(fall, rise, expected):
    figures, _ = measure.chop(make_chop_wave(CHOP_PLAN[:8] + [(0.2, 0, True, 0.0)],
                                             reset_swap=(fall, rise)), planned_x8=2, planned_x2=0)
    assert figures["overlap_ns"] == pytest.approx(expected, abs=0.01)


def test_chop_overlap_reads_the_complement():
    # the crossed twins' complement lags its enable by 0.8 ns, so the pmos stays on past the
    # straight twins' rise 0.5 ns after the enable fell
    wave = make_chop_wave(CHOP_PLAN[:8] + [(0.2, 0, True, 0.0)], reset_swap=(150e-9, 150.5e-9))
    for index, t in enumerate(wave["time"]):
        local = t - 8 * PERIOD
        if t >= 8 * PERIOD:
            wave["xdut.p1d_c_b"][index] = SUPPLY - ramp(local - 0.8e-9, 10e-9 - 0.8e-9, 150e-9)
    figures, _ = measure.chop(wave, planned_x8=2, planned_x2=0)
    assert figures["overlap_ns"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("damage", ["sign", "twin", "garbled"])
def test_chop_cli_fails_on_bad_input(tmp_path, damage):
    wave = make_chop_wave(CHOP_PLAN)
    if damage == "sign":
        del wave["sign"]
    elif damage == "twin":
        del wave["xdut.p1dx_c_b"]
    table = tmp_path / "chop.dat"
    write(table, wave)
    if damage == "garbled":
        lines = table.read_text().splitlines()
        lines[60] = lines[60].replace("e", "x", 1)
        table.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "chop", str(table),
                           "--x8-pairs", "2", "--x2-pairs", "1"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_pct_fs" not in done.stdout


def test_chop_cli_prints_figures(tmp_path):
    table = tmp_path / "chop.dat"
    write(table, make_chop_wave(CHOP_PLAN))
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "chop", str(table),
                           "--x8-pairs", "2", "--x2-pairs", "1"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_uv = 25" in done.stdout
