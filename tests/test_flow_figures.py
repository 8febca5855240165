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

ROUTE = CASES / "flow_route.json"
DRC = CASES / "flow_drc.lyrdb"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNER_LIBS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}

# The case logs come from a design clocked by phi1 alone, so the figures that sta.tcl adds for
# each clock are put in. phi1 holds the worst setup at both corners, and the worst hold is
# phi1's at the slow corner and phi2's at the fast one.
CLOCK_FIGURES = {
    "slow": {"setup_slack_phi1_ns": "97.9207", "hold_slack_phi1_ns": "0.5936",
             "setup_slack_phi2_ns": "98.1355", "hold_slack_phi2_ns": "0.7591"},
    "fast": {"setup_slack_phi1_ns": "99.1418", "hold_slack_phi1_ns": "0.2100",
             "setup_slack_phi2_ns": "99.2000", "hold_slack_phi2_ns": "0.1436"},
}


def two_clock_log(folder, corner):
    text = (CASES / f"flow_sta_{corner}.log").read_text()
    anchor = re.search(r"^figure hold_slack_ns \S+\n", text, re.MULTILINE).group(0)
    added = "".join(f"figure {name} {value}\n" for name, value in CLOCK_FIGURES[corner].items())
    path = folder / f"sta_{corner}.log"
    path.write_text(text.replace(anchor, anchor + added + "figure unconstrained_endpoints 0\n"))
    return path


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logs")
    return {corner: two_clock_log(folder, corner) for corner in ("slow", "fast")}


def run_figures(logs, slow=None, fast=None, route=ROUTE, drc=DRC):
    return flow_figures.figures({"slow": slow or logs["slow"], "fast": fast or logs["fast"]}, route, drc)[0]


def edited(tmp_path, source, name, changes):
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# parser: known answers

def test_case_figures(logs):
    result = run_figures(logs)
    assert result["setup_slack_slow_ns"] == pytest.approx(97.9207, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(99.1418, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.5936, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1436, abs=1e-4)
    assert result["slack_ns"] == pytest.approx(0.1436, abs=1e-4)
    # 3 route DRC, 1 antenna net (the last entry), 2 KLayout items, 1 slew and 2 capacitance
    assert result["violations"] == 9


def test_worst_hold_in_both_orders(tmp_path, logs):
    slow = edited(tmp_path, logs["slow"], "slow.log", [("hold_slack_ns 0.5936", "hold_slack_ns 0.0812"),
                                                       ("hold_slack_phi2_ns 0.7591", "hold_slack_phi2_ns 0.0812")])
    assert run_figures(logs, slow=slow)["slack_ns"] == pytest.approx(0.0812, abs=1e-4)
    fast = edited(tmp_path, logs["fast"], "fast.log", [("hold_slack_ns 0.1436", "hold_slack_ns 0.0377"),
                                                       ("hold_slack_phi1_ns 0.2100", "hold_slack_phi1_ns 0.0377")])
    assert run_figures(logs, fast=fast)["slack_ns"] == pytest.approx(0.0377, abs=1e-4)


def test_worst_setup_keeps_its_sign(tmp_path, logs):
    slow = edited(tmp_path, logs["slow"], "slow.log", [("setup_slack_ns 97.9207", "setup_slack_ns -0.2500"),
                                                       ("setup_slack_phi2_ns 98.1355", "setup_slack_phi2_ns -0.2500")])
    result = run_figures(logs, slow=slow)
    assert result["slack_ns"] == pytest.approx(-0.25, abs=1e-4)
    fast = edited(tmp_path, logs["fast"], "fast.log", [("setup_slack_ns 99.1418", "setup_slack_ns -1.5000"),
                                                       ("setup_slack_phi1_ns 99.1418", "setup_slack_phi1_ns -1.5000")])
    result = run_figures(logs, slow=slow, fast=fast)
    assert result["slack_ns"] == pytest.approx(-1.5, abs=1e-4)
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.25, abs=1e-4)


@pytest.mark.parametrize("corner,change", [
    ("slow", ("setup_slack_phi2_ns 98.1355", "setup_slack_phi2_ns 97.0000")),
    ("fast", ("setup_slack_phi1_ns 99.1418", "setup_slack_phi1_ns 99.3000")),
    ("slow", ("hold_slack_phi1_ns 0.5936", "hold_slack_phi1_ns 0.8000")),
    ("fast", ("hold_slack_phi2_ns 0.1436", "hold_slack_phi2_ns 0.1000")),
], ids=["setup_phi2_worse", "setup_phi1_better", "hold_phi1_better", "hold_phi2_worse"])
def test_worst_slack_must_be_the_worst_clock(tmp_path, logs, corner, change):
    log = edited(tmp_path, logs[corner], f"{corner}.log", [change])
    with pytest.raises(flow_figures.FiguresError, match="worst of its clocks"):
        run_figures(logs, **{corner: log})


def test_violations_count_every_source(tmp_path, logs):
    fast = edited(tmp_path, logs["fast"], "fast.log", [("max_fanout_violations 0", "max_fanout_violations 5")])
    assert run_figures(logs, fast=fast)["violations"] == 14
    route = edited(tmp_path, ROUTE, "route.json", [('"detailedroute__route__drc_errors": 3',
                                                   '"detailedroute__route__drc_errors": 0')])
    assert run_figures(logs, route=route)["violations"] == 6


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
    [("figure setup_slack_phi2_ns 98.1355\n", "")],
    [("figure hold_slack_phi2_ns 0.7591\n", "figure hold_slack_phi3_ns 0.7591\n")],
    [("hold_slack_phi2_ns 0.7591", "hold_slack_phi2_ns INF")],
    [("hold_slack_phi1_ns 0.5936", "hold_slack_phi1_ns none")],
    [("figure unconstrained_endpoints 0\n", "")],
    [("unconstrained_endpoints 0", "unconstrained_endpoints 2")],
    [("unconstrained_endpoints 0", "unconstrained_endpoints -2")],
])
def test_garbled_sta_log_fails(tmp_path, logs, changes):
    slow = edited(tmp_path, logs["slow"], "slow.log", changes)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(logs, slow=slow)


def test_swapped_corners_fail(logs):
    with pytest.raises(flow_figures.FiguresError):
        run_figures(logs, slow=logs["fast"], fast=logs["slow"])


@pytest.mark.parametrize("changes", [
    [('"detailedroute__route__drc_errors": 3,', "")],
    [('"detailedroute__antenna__violating__nets": 4,', ""),
     ('"detailedroute__antenna__violating__nets": 1,', "")],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 3.5')],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"')],
    [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -3')],
    [("}", "")],
])
def test_garbled_route_metrics_fail(tmp_path, logs, changes):
    route = edited(tmp_path, ROUTE, "route.json", changes)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(logs, route=route)


@pytest.mark.parametrize("text", [
    "DRC not supported on this platform\n",
    "<report-database><categories><category><name>a</name></category></categories></report-database>",
    "<report-database><categories></categories><items></items></report-database>",
    "<report-database><items>",
    "",
])
def test_garbled_drc_report_fails(tmp_path, logs, text):
    drc = tmp_path / "drc.lyrdb"
    drc.write_text(text)
    with pytest.raises(flow_figures.FiguresError):
        run_figures(logs, drc=drc)


def test_missing_inputs_fail(tmp_path, logs):
    absent = tmp_path / "absent"
    for key in ("slow", "fast", "route", "drc"):
        with pytest.raises(flow_figures.FiguresError):
            run_figures(logs, **{key: absent})


def test_command_prints_six_figures(tmp_path, logs):
    command = [sys.executable, str(ROOT / "benches" / "flow_figures.py"), "--slow", str(logs["slow"]),
               "--fast", str(logs["fast"]), "--route", str(ROUTE), "--drc", str(DRC)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
        "hold_slack_slow_ns", "hold_slack_fast_ns", "violations"]
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines)
    assert lines[-1] == "violations = 9"
    assert "hold phi2 fast 0.1436" in done.stderr
    command[command.index("--drc") + 1] = str(tmp_path / "absent")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


# STA script on the present RTL's netlist, with a lumped capacitance on every net

# each net is a star of 1 ohm branches with its capacitance at the centre
SPEF_WRITER = r"""
# the database keeps the escapes of instance names and none for bus bits, which SPEF wants
# the same, so only the dollar signs are escaped
proc spef_name {name} { regsub -all {\$} $name {\\$} }
set caps {phi1 0.012 phi2 0.008 rst_n 0.010}
set out [open $spef w]
puts $out "*SPEF \"ieee 1481-1999\"\n*DESIGN \"gain_ctrl\"\n*DATE \"\"\n*VENDOR \"\"\n*PROGRAM \"\"\n*VERSION \"\""
puts $out "*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[\]"
puts $out "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY"
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] != "SIGNAL" } { continue }
  set name [spef_name [$net getName]]
  set cap [expr { [dict exists $caps [$net getName]] ? [dict get $caps [$net getName]] : 0.004 }]
  set pins {}
  puts $out "\n*D_NET $name $cap\n*CONN"
  foreach term [$net getBTerms] {
    puts $out "*P $name [expr { [$term getIoType] == "OUTPUT" ? "O" : "I" }]"
    lappend pins $name
  }
  foreach term [$net getITerms] {
    set pin [spef_name [[$term getInst] getName]]:[[$term getMTerm] getName]
    puts $out "*I $pin [expr { [[$term getMTerm] getIoType] == "OUTPUT" ? "O" : "I" }]"
    lappend pins $pin
  }
  puts $out "*CAP\n1 $name:1 $cap\n*RES"
  set index 0
  foreach pin $pins {
    puts $out "[incr index] $pin $name:1 1"
  }
  puts $out "*END"
}
close $out
"""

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
    synth = tmp_path_factory.mktemp("synth")
    (synth / "rtl").mkdir()
    (synth / "scripts").mkdir()
    shutil.copy(ROOT / "rtl" / "gain_ctrl.sv", synth / "rtl")
    shutil.copy(ROOT / "scripts" / "synth_logic.tcl", synth / "scripts")
    subprocess.run(["yosys", "-q", "-c", "scripts/synth_logic.tcl"], cwd=synth, check=True,
                   stdout=subprocess.DEVNULL)
    # the flow's synthesis names each register after its signal, and the constraints' pin
    # patterns rely on that
    netlist = synth / "gain_ctrl_named.v"
    subprocess.run(["yosys", "-q", "-p", "read_json build/logic/gain_ctrl.json; "
                    "rename -wire -suffix $_DFF_PN0_ t:sky130_fd_sc_hd__dfrtp_1; "
                    f"write_verilog -noattr {netlist}"], cwd=synth, check=True, stdout=subprocess.DEVNULL)

    results = tmp_path_factory.mktemp("results")
    script = results / "make_db.tcl"
    script.write_text(
        f"read_lef {lef}/sky130_fd_sc_hd.tlef\n"
        f"read_lef {lef}/sky130_fd_sc_hd_merged.lef\n"
        f"read_liberty {pdk_root / LIBERTY.format('tt_025C_1v80')}\n"
        f"read_verilog {netlist}\n"
        "link_design gain_ctrl\n"
        f"write_db {results / '6_final.odb'}\n"
        f"set spef {results / '6_final.spef'}\n" + SPEF_WRITER)
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "swap$_DFF_PN0_" in netlist.read_text()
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


PHI2_CLOCK = "create_clock -name phi2 -period 500 -waveform {250 490} [get_ports phi2]\n"
PHI2_OUTPUTS = ("set_output_delay -max 400 -clock phi2 [get_ports {swap sign}]\n"
                "set_output_delay -min 0 -clock phi2 [get_ports {swap sign}]\n")


def test_sta_phi2_output_budget(routed, tmp_path):
    results, pdk_root = routed
    figures = {}
    for delay in (400, 450):
        sdc = sdc_variant(tmp_path, f"phi2_out{delay}.sdc", [("-max 400 -clock phi2", f"-max {delay} -clock phi2")])
        status, log = run_sta(results, pdk_root, "slow", sdc)
        assert status == 0, log.read_text()[-2000:]
        figures[delay] = flow_figures.read_sta(log, "slow")
    assert figures[400]["setup_slack_phi2_ns"] - figures[450]["setup_slack_phi2_ns"] == pytest.approx(50.0, abs=2e-4)
    assert figures[400]["setup_slack_phi1_ns"] == figures[450]["setup_slack_phi1_ns"]


def test_sta_times_phi1_registers_into_swap(routed, tmp_path):
    # phi2 rising 4 and then 6 ns after phi1 leaves the synchronised chop and range that
    # little time to reach swap
    results, pdk_root = routed
    slack = {}
    for rise in (14, 16):
        sdc = sdc_variant(tmp_path, f"phi2_at{rise}.sdc", [("{250 490}", f"{{{rise} 254}}")])
        status, log = run_sta(results, pdk_root, "slow", sdc)
        assert status == 0, log.read_text()[-2000:]
        slack[rise] = flow_figures.read_sta(log, "slow")["setup_slack_phi2_ns"]
        assert "Endpoint: swap$_DFF_PN0_" in log.read_text()
    assert 0 < slack[14] < 4
    assert slack[16] - slack[14] == pytest.approx(2.0, abs=2e-4)


@pytest.mark.parametrize("changes,untimed", [
    ([(PHI2_OUTPUTS, "")], 2),
    ([(PHI2_CLOCK, ""), (PHI2_OUTPUTS, ""), ("{phi1 phi2}", "phi1")], 4),
], ids=["no_output_delays", "no_phi2_clock"])
def test_sta_untimed_phi2_registers_fail(routed, tmp_path, changes, untimed):
    results, pdk_root = routed
    sdc = sdc_variant(tmp_path, "untimed.sdc", changes)
    status, log = run_sta(results, pdk_root, "fast", sdc)
    assert status == 0, log.read_text()[-2000:]
    assert f"figure unconstrained_endpoints {untimed}\n" in log.read_text()
    with pytest.raises(flow_figures.FiguresError):
        flow_figures.read_sta(log, "fast")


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
    start = text.index("*D_NET gain_sync[1] ")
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
