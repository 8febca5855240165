import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUB = CASES / "logic_stub_model.sv"

CONVERSIONS = ("x8_positive", "x8_negative", "x2_positive", "x2_negative", "clipped", "either_range",
               "x8_crossed", "x2_crossed")
INSIDE_FULL_SCALE = ("x8_positive", "x8_negative", "x2_positive", "x2_negative", "either_range",
                     "x8_crossed", "x2_crossed")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def synthesise(folder):
    subprocess.run(["yosys", "-q", "-c", "scripts/synth_logic.tcl"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def clean_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    (folder / "rtl").mkdir()
    (folder / "scripts").mkdir()
    shutil.copy(ROOT / "rtl" / "gain_ctrl.sv", folder / "rtl")
    shutil.copy(ROOT / "scripts" / "synth_logic.tcl", folder / "scripts")
    synthesise(folder)
    return folder / "build" / "logic" / "gain_ctrl.json"


def make_project(folder, netlist, model_edit=None, control_edit=None, bench_edit=None):
    """A copy of what the logic bench reads, with the stub model and one line changed if asked."""
    for name in ("benches", "rtl", "scripts", "build/logic"):
        (folder / name).mkdir(parents=True)
    for name in ("logic.sh", "logic_tb.sv", "logic_reset_tb.sv"):
        shutil.copy(ROOT / "benches" / name, folder / "benches")
    shutil.copy(ROOT / "scripts" / "synth_logic.tcl", folder / "scripts")
    for path, source, edit in ((folder / "rtl" / "lugsca_model.sv", STUB, model_edit),
                               (folder / "rtl" / "gain_ctrl.sv", ROOT / "rtl" / "gain_ctrl.sv", control_edit),
                               (folder / "benches" / "logic_tb.sv", ROOT / "benches" / "logic_tb.sv", bench_edit)):
        text = source.read_text()
        if edit:
            old, new = edit
            assert old in text, old
            text = text.replace(old, new)
        path.write_text(text)
    if control_edit:
        synthesise(folder)
    else:
        shutil.copy(netlist, folder / "build" / "logic")
    return folder


def run_bench(folder, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    environment.update(env or {})
    result = subprocess.run(["bash", "benches/logic.sh"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures


def groups(folder, log):
    table = {}
    for line in (folder / "run" / log).read_text().splitlines():
        match = re.match(r"^(\w+) +(\d+) checks, +(\d+) failed$", line)
        if match:
            table[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    assert table, f"no check groups in {log}"
    return table


def assert_fails_only(table, failing, completely=True, may_fail=()):
    for name, (checks, failed) in table.items():
        if name in may_fail:
            continue
        if name not in failing:
            assert failed == 0, (name, checks, failed)
        elif completely:
            assert failed == checks > 0, (name, checks, failed)
        else:
            assert failed > 0, (name, checks, failed)
    assert set(failing) <= set(table)


# the ideal stub

def test_ideal_model_passes(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures == {"checks": "2212", "reset_checks": "256", "reset_unknowns": "0", "failures": "0"}
    assert result.stdout.splitlines()[-1] == "failures = 0"


# wrong conversions

@pytest.mark.parametrize("edit", [
    ("gain_scale = 1.0;", "gain_scale = 0.5;"),
    ("gain_scale = 1.0;", "gain_scale = -1.0;"),
], ids=["half_gain", "swapped_sign"])
def test_wrong_gain_fails(tmp_path, clean_netlist, edit):
    project = make_project(tmp_path, clean_netlist, model_edit=edit)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] == "0"
    for log in ("logic_tb_quiet.log", "logic_tb_noisy.log"):
        assert_fails_only(groups(project, log), CONVERSIONS)
    conversions = sum(groups(project, "logic_tb_quiet.log")[name][0] for name in CONVERSIONS)
    assert figures["failures"] == str(2 * conversions)


def test_input_sampled_in_phase2_fails(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           model_edit=("always @(negedge phi1) sampled", "always @(negedge phi2) sampled"))
    result, _ = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert_fails_only(groups(project, "logic_tb_quiet.log"), CONVERSIONS, completely=False)


def test_twice_the_gain_fails_inside_full_scale(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist, model_edit=("gain_scale = 1.0;", "gain_scale = 2.0;"))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    # inputs that clip at either gain still clip, and pass
    assert_fails_only(groups(project, "logic_tb_quiet.log"), INSIDE_FULL_SCALE)


def test_tolerance_follows_noise_plusarg(tmp_path, clean_netlist):
    # 3 mV is past the 1.6 mV of the quiet run and inside the 8 mV of the noisy one
    project = make_project(tmp_path, clean_netlist, model_edit=("output_offset = 0.0;", "output_offset = 3.0e-3;"))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert_fails_only(groups(project, "logic_tb_quiet.log"), INSIDE_FULL_SCALE)
    assert_fails_only(groups(project, "logic_tb_noisy.log"), ())
    quiet = sum(failed for name, (_, failed) in groups(project, "logic_tb_quiet.log").items())
    assert figures["failures"] == str(quiet)


def test_outputs_not_held_in_preset_fail(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           model_edit=("if (preset !== 1'b0 || phi1 !== 1'b0)", "if (phi1 !== 1'b0)"))
    result, _ = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert_fails_only(groups(project, "logic_tb_quiet.log"), ("held_at_vcm",))


# the control

def test_dropped_sync_stage_fails(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "sync_stage_dropped.patch")],
                   cwd=project, check=True, stdout=subprocess.DEVNULL)
    synthesise(project)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0
    assert figures["reset_unknowns"] == "0"
    # swap compares the pin with a range register that already holds it, so it is not cleared
    # before a range change
    assert_fails_only(groups(project, "logic_tb_quiet.log"), ("range_startup", "range_waiting", "sign_range_start"),
                      completely=False, may_fail=("reset_drop",))


def test_ready_one_edge_early_fails(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           control_edit=("ready <= reset_sync[1];", "ready <= reset_sync[0];"))
    result, _ = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert_fails_only(groups(project, "logic_tb_quiet.log"), ("ready_startup",), completely=False)


def test_range_without_asynchronous_reset(tmp_path, clean_netlist):
    old = "    // gain synchroniser and range register\n    always_ff @(posedge phi1 or negedge rst_n) begin"
    new = "    // gain synchroniser and range register\n    always_ff @(posedge phi1) begin"
    project = make_project(tmp_path, clean_netlist, control_edit=(old, new))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    # x8 and the model's range are unknown between rst_n falling and the first clock, in both runs;
    # the range also stays 1 through the reset asserted mid-run in x8, while the chopped runs
    # are reset in x2
    assert figures["reset_unknowns"] == "4"
    assert_fails_only(groups(project, "logic_tb_quiet.log"), ("reset_drop",), completely=False)
    assert groups(project, "logic_tb_quiet.log")["reset_drop"][1] == 1


# the chopped mode

CROSSED = ("x8_crossed", "x2_crossed")


def test_sign_not_loaded_from_swap_fails(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist, control_edit=("sign <= swap;", "sign <= 1'b0;"))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] == "0"
    table = groups(project, "logic_tb_quiet.log")
    # the model still crosses, so every crossed conversion is read with the wrong sign, and the
    # sign differs from the swap that the conversion sampled with
    assert_fails_only(table, CROSSED + ("sign_crossed", "sign_held"), completely=False, may_fail=("reset_drop",))
    for name in CROSSED + ("sign_crossed",):
        assert table[name][1] == table[name][0], (name, table[name])


@pytest.mark.parametrize("edit,failing", [
    (("swap <= chop_sync[1] && gain_sync[1] == x8 && !swap;", "swap <= chop_sync[1] && !swap;"),
     ("sign_range_start",)),
    (("swap <= chop_sync[1] &&", "swap <= chop_sync[0] &&"), ("sign_plain",)),
], ids=["swap_ignores_range_change", "chop_one_stage_early"])
def test_swap_rule_slips_fail(tmp_path, clean_netlist, edit, failing):
    project = make_project(tmp_path, clean_netlist, control_edit=edit)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] == "0"
    # the reset in a crossed conversion lands on a straight one once the pairs have shifted
    assert_fails_only(groups(project, "logic_tb_quiet.log"), failing, completely=False, may_fail=("reset_drop",))


def test_model_that_never_crosses_fails(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           model_edit=("sampled = swap ? vinn - vinp : vinp - vinn;", "sampled = vinp - vinn;"))
    result, _ = run_bench(project)
    assert result.returncode == 0, result.stderr
    for log in ("logic_tb_quiet.log", "logic_tb_noisy.log"):
        assert_fails_only(groups(project, log), CROSSED)


def test_swap_without_asynchronous_reset(tmp_path, clean_netlist):
    old = "    always_ff @(posedge phi2 or negedge rst_n) begin"
    project = make_project(tmp_path, clean_netlist, control_edit=(old, "    always_ff @(posedge phi2) begin"))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    # swap, sign and the model's sign at the first check and at the first phi1 edge, which comes
    # before the first phi2 edge, in both runs
    assert figures["reset_unknowns"] == "12"
    assert_fails_only(groups(project, "logic_tb_quiet.log"), ("reset_drop", "reset_state"), completely=False)


def test_nan_output_is_unknown(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           model_edit=("voutp = clip(vcm + difference / 2.0);", "voutp = 0.0 / 0.0;"))
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    # voutp at each of the 12 phi1 edges, RTL and gates
    assert figures["reset_unknowns"] == "24"
    assert int(figures["failures"]) > 0


# runs that give no count

def test_bench_stopped_early_gives_no_figure(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist,
                           model_edit=("    always @(negedge phi1) sampled",
                                       "    initial #10000 $stop;\n\n    always @(negedge phi1) sampled"))
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert figures == {}


def test_skipped_check_group_gives_no_figure(tmp_path, clean_netlist):
    step = "        move_gain_near_edge(1'b0, -0.2);\n        wait_edges(6);\n"
    project = make_project(tmp_path, clean_netlist, bench_edit=(step, ""))
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert figures == {}
    assert "ran" in (project / "run" / "logic_tb_quiet.log").read_text()


def test_missing_model_gives_no_figure(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist)
    (project / "rtl" / "lugsca_model.sv").unlink()
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert figures == {}


def test_stale_netlist_gives_no_figure(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist)
    json = project / "build" / "logic" / "gain_ctrl.json"
    stamp = json.stat().st_mtime
    os.utime(json, (stamp - 10, stamp - 10))
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert figures == {}
    assert "make logic" in result.stderr


def test_missing_tool_gives_no_figure(tmp_path, clean_netlist):
    project = make_project(tmp_path, clean_netlist)
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("bash", "yosys", "vvp", "grep", "tail", "wc", "mkdir"):
        (tools / tool).symlink_to(shutil.which(tool))
    result, figures = run_bench(project, env={"PATH": str(tools)})
    assert result.returncode != 0
    assert figures == {}
    assert "iverilog is not installed" in result.stderr


# the summary, read from logs that a stand-in vvp prints

FAKE_VVP = """#!/bin/sh
case "$2 $3" in
  "logic_tb.vvp +model_noise=0") cat "$LOGS/quiet.log" ;;
  "logic_tb.vvp +model_noise=1") cat "$LOGS/noisy.log" ;;
  logic_reset_rtl.vvp*) cat "$LOGS/reset_rtl.log" ;;
  logic_reset_gates.vvp*) cat "$LOGS/reset_gates.log" ;;
esac
exit "${STATUS:-0}"
"""


def fake_logs(tmp_path, **changes):
    logs = tmp_path / "logs"
    logs.mkdir()
    texts = {
        "quiet": (CASES / "logic_tb_counts.log").read_text(),
        "noisy": (CASES / "logic_tb_counts.log").read_text().replace("failures = 3", "failures = 5"),
        "reset_rtl": (CASES / "logic_reset_counts.log").read_text(),
        "reset_gates": (CASES / "logic_reset_counts.log").read_text().replace("reset_unknowns = 1",
                                                                               "reset_unknowns = 2"),
    }
    texts.update(changes)
    for name, text in texts.items():
        (logs / f"{name}.log").write_text(text)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "vvp").write_text(FAKE_VVP)
    (tools / "vvp").chmod(0o755)
    return {"LOGS": str(logs), "PATH": f"{tools}:{os.environ['PATH']}"}


def test_counts_are_summed(tmp_path, clean_netlist):
    project = make_project(tmp_path / "project", clean_netlist)
    result, figures = run_bench(project, env=fake_logs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"checks": "648", "reset_checks": "178", "reset_unknowns": "3", "failures": "8"}


@pytest.mark.parametrize("run,text", [
    ("quiet", "checks = 324\nfailures = 3.0\n"),
    ("quiet", "checks = 324\nfailures = -3\n"),
    ("quiet", "checks = 324\nfailures = three\n"),
    ("quiet", "checks = 324\n"),
    ("quiet", "checks = 324\nfailures = 3\nfailures = 0\n"),
    ("noisy", "failures = 5\n"),
    ("noisy", "checks = 0\nfailures = 0\n"),
    ("reset_gates", "reset_checks = 89\n"),
    ("reset_rtl", ""),
], ids=["decimal", "negative", "word", "no_failures", "twice", "no_checks", "zero_checks",
        "no_unknowns", "empty"])
def test_garbled_logs_give_no_figure(tmp_path, clean_netlist, run, text):
    project = make_project(tmp_path / "project", clean_netlist)
    result, figures = run_bench(project, env=fake_logs(tmp_path, **{run: text}))
    assert result.returncode != 0
    assert figures == {}


def test_failed_simulation_gives_no_figure(tmp_path, clean_netlist):
    project = make_project(tmp_path / "project", clean_netlist)
    env = fake_logs(tmp_path)
    env["STATUS"] = "1"
    result, figures = run_bench(project, env=env)
    assert result.returncode != 0
    assert figures == {}
