import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow_figures  # noqa: E402

SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"
ROUTE = CASES / "flow_route.json"
DRC = CASES / "flow_drc.lyrdb"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNER_LIBS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}


def run_figures(slow=SLOW, fast=FAST, route=ROUTE, drc=DRC):
    return flow_figures.figures({"slow": slow, "fast": fast}, route, drc)[0]


def edited(tmp_path, source, name, changes):
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# parser: known answers

def test_case_figures():
    result = run_figures()
    assert result["setup_slack_slow_ns"] == pytest.approx(97.9207, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(99.1418, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.5936, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1436, abs=1e-4)
    assert result["slack_ns"] == pytest.approx(0.1436, abs=1e-4)
    # 3 route DRC, 1 antenna net (the last entry), 2 KLayout items, 1 slew and 2 capacitance
    assert result["violations"] == 9


def test_worst_hold_in_both_orders(tmp_path):
    slow = edited(tmp_path, SLOW, "slow.log", [("hold_slack_ns 0.5936", "hold_slack_ns 0.0812")])
    assert run_figures(slow=slow)["slack_ns"] == pytest.approx(0.0812, abs=1e-4)
    fast = edited(tmp_path, FAST, "fast.log", [("hold_slack_ns 0.1436", "hold_slack_ns 0.0377")])
    assert run_figures(fast=fast)["slack_ns"] == pytest.approx(0.0377, abs=1e-4)


def test_worst_setup_keeps_its_sign(tmp_path):
    slow = edited(tmp_path, SLOW, "slow.log", [("setup_slack_ns 97.9207", "setup_slack_ns -0.2500")])
    result = run_figures(slow=slow)
    assert result["slack_ns"] == pytest.approx(-0.25, abs=1e-4)
    fast = edited(tmp_path, FAST, "fast.log", [("setup_slack_ns 99.1418", "setup_slack_ns -1.5000")])
    result = run_figures(slow=slow, fast=fast)
    assert result["slack_ns"] == pytest.approx(-1.5, abs=1e-4)
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.25, abs=1e-4)


def test_violations_count_every_source(tmp_path):
    fast = edited(tmp_path, FAST, "fast.log", [("max_fanout_violations 0", "max_fanout_violations 5")])
    assert run_figures(fast=fast)["violations"] == 14
    route = edited(tmp_path, ROUTE, "route.json", [('"detailedroute__route__drc_errors": 3',
                                                   '"detailedroute__route__drc_errors": 0')])
    assert run_figures(route=route)["violations"] == 6


# parser: bad inputs

@pytest.mark.parametrize("changes", [
    [("figure end 1\n", "")],
    [("figure hold_slack_ns 0.5936\n", "")],
    [("figure hold_slack_ns 0.5936", "figure hold_slack_ns 0.5936\nfigure hold_slack_ns 0.5")],
    [("hold_slack_ns 0.5936", "hold_slack_ns INF")],
    [("hold_slack_ns 0.5936", "hold_slack_ns 1e+30")],
    [("setup_slack_ns 97.9207", "setup_slack_ns fast")],
    [("max_slew_violations 1", "max_slew_violations -1")],
    [("max_slew_violations 1", "max_slew_violations 1.5")],
    [("figure max_fanout_violations 0", "figure max_fanout_violations = 0")],
    [("figure corner slow", "figure corner fast")],
])
def test_garbled_sta_log_fails(tmp_path, changes):
    slow = edited(tmp_path, SLOW, "slow.log", changes)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(slow=slow)


def test_swapped_corners_fail():
    with pytest.raises(flow_figures.FiguresError):
        run_figures(slow=FAST, fast=SLOW)


@pytest.mark.parametrize("changes", [
    [('"detailedroute__route__drc_errors": 3,', "")],
    [('"detailedroute__antenna__violating__nets": 4,', ""),
     ('"detailedroute__antenna__violating__nets": 1,', "")],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 3.5')],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"')],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -3')],
    [("}", "")],
])
def test_garbled_route_metrics_fail(tmp_path, changes):
    route = edited(tmp_path, ROUTE, "route.json", changes)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(route=route)


@pytest.mark.parametrize("text", [
    "DRC not supported on this platform\n",
    "<report-database><categories><category><name>a</name></category></categories></report-database>",
    "<report-database><categories></categories><items></items></report-database>",
    "<report-database><items>",
    "",
])
def test_garbled_drc_report_fails(tmp_path, text):
    drc = tmp_path / "drc.lyrdb"
    drc.write_text(text)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(drc=drc)


def test_missing_inputs_fail(tmp_path):
    absent = tmp_path / "absent"
    for key in ("slow", "fast", "route", "drc"):
        with pytest.raises(flow_figures.FiguresError):
            run_figures(**{key: absent})


def test_command_prints_six_figures(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "flow_figures.py"),
               "--slow", str(SLOW), "--fast", str(FAST), "--route", str(ROUTE), "--drc", str(DRC)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
        "hold_slack_slow_ns", "hold_slack_fast_ns", "violations"]
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines)
    assert lines[-1] == "violations = 9"
    command[command.index("--drc") + 1] = str(tmp_path / "absent")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


# STA script on the synthesised netlist with hand-written parasitics

def tool_paths():
    flow_home = os.environ.get("FLOW_HOME", "")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lef = Path(flow_home) / "platforms" / "sky130hd" / "lef"
    assert flow_home and lef.is_dir(), "FLOW_HOME does not hold the sky130hd platform"
    assert shutil.which("openroad"), "openroad is not installed"
    return lef, Path(pdk_root)


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    lef, pdk_root = tool_paths()
    results = tmp_path_factory.mktemp("results")
    script = results / "make_db.tcl"
    script.write_text(
        f"read_lef {lef}/sky130_fd_sc_hd.tlef\n"
        f"read_lef {lef}/sky130_fd_sc_hd_merged.lef\n"
        f"read_liberty {pdk_root / LIBERTY.format('tt_025C_1v80')}\n"
        f"read_verilog {CASES / 'flow_gain_ctrl.v'}\n"
        "link_design gain_ctrl\n"
        f"write_db {results / '6_final.odb'}\n")
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    shutil.copy(CASES / "flow_gain_ctrl.spef", results / "6_final.spef")
    return results, pdk_root


def run_sta(results, pdk_root, corner, sdc, drop=None):
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(results), FLOW_SDC=str(sdc),
               FLOW_LIBERTY=str(pdk_root / LIBERTY.format(CORNER_LIBS[corner])))
    if drop:
        del env[drop]
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit",
                           str(ROOT / "flow" / "sta.tcl")], capture_output=True, text=True, env=env)
    log = results.parent / f"sta_{corner}_{Path(sdc).stem}.log"
    log.write_text(done.stdout + done.stderr)
    return done.returncode, log


def sdc_variant(tmp_path, name, changes):
    return edited(tmp_path, ROOT / "flow" / "constraint.sdc", name, changes)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_sta_setup_follows_output_budget(routed, tmp_path, corner):
    results, pdk_root = routed
    slack = {}
    for delay in (400, 300):
        sdc = sdc_variant(tmp_path, f"out{delay}.sdc", [("-max 400", f"-max {delay}")])
        status, log = run_sta(results, pdk_root, corner, sdc)
        assert status == 0, log.read_text()[-2000:]
        slack[delay] = flow_figures.read_sta(log, corner)["setup_slack_ns"]
    assert slack[300] - slack[400] == pytest.approx(100.0, abs=2e-4)
    assert 0 < slack[400] < 100


def test_sta_hold_goes_negative_with_a_late_output_hold(routed, tmp_path):
    results, pdk_root = routed
    slack = {}
    for delay in (5, 6):
        sdc = sdc_variant(tmp_path, f"hold{delay}.sdc", [("-min 0", f"-min -{delay}")])
        status, log = run_sta(results, pdk_root, "fast", sdc)
        assert status == 0, log.read_text()[-2000:]
        slack[delay] = flow_figures.read_sta(log, "fast")["hold_slack_ns"]
    assert -5 < slack[5] < -4
    assert slack[5] - slack[6] == pytest.approx(1.0, abs=2e-4)


def test_sta_counts_slew_violations(routed, tmp_path):
    results, pdk_root = routed
    sdc = sdc_variant(tmp_path, "slew.sdc", [("# loads", "set_max_transition 0.001 [current_design]\n# loads")])
    status, log = run_sta(results, pdk_root, "slow", sdc)
    assert status == 0, log.read_text()[-2000:]
    assert flow_figures.read_sta(log, "slow")["max_slew_violations"] > 0
    status, log = run_sta(results, pdk_root, "slow", ROOT / "flow" / "constraint.sdc")
    assert status == 0, log.read_text()[-2000:]
    assert flow_figures.read_sta(log, "slow")["max_slew_violations"] == 0


def test_sta_fails_without_a_clock(routed, tmp_path):
    results, pdk_root = routed
    sdc = tmp_path / "empty.sdc"
    sdc.write_text("current_design gain_ctrl\n")
    status, log = run_sta(results, pdk_root, "fast", sdc)
    assert status != 0
    assert "figure end" not in log.read_text()


def test_sta_fails_on_missing_parasitics(routed, tmp_path):
    results, pdk_root = routed
    partial = tmp_path / "results"
    partial.mkdir()
    shutil.copy(results / "6_final.odb", partial)
    text = (results / "6_final.spef").read_text()
    start = text.index("*D_NET gain_sync\\[1\\]")
    end = text.index("*END", start) + len("*END")
    (partial / "6_final.spef").write_text(text[:start] + text[end:])
    status, log = run_sta(partial, pdk_root, "fast", ROOT / "flow" / "constraint.sdc")
    assert status != 0
    assert "no parasitics" in log.read_text()


def test_sta_fails_without_its_settings(routed):
    results, pdk_root = routed
    status, log = run_sta(results, pdk_root, "fast", ROOT / "flow" / "constraint.sdc", drop="FLOW_LIBERTY")
    assert status != 0
    assert "FLOW_LIBERTY is not set" in log.read_text()


# run script: a missing flow or kit stops it before anything is built

@pytest.mark.parametrize("settings", [{"FLOW_HOME": ""}, {"PDK_ROOT": "/nonexistent/nokit"}])
def test_run_script_needs_flow_and_kit(tmp_path, settings):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **settings)
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert done.stdout == ""
    assert not (tmp_path / "flow").exists()
