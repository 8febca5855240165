#!/usr/bin/env bash
# Figures are printed only after every run has given its counts, so a run that stops prints none.
set -u -o pipefail

fail() {
    echo "logic: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then
        tail -n 30 "$2" >&2
    fi
    exit 1
}

pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist_json=build/logic/gain_ctrl.json

# tools and inputs
for tool in iverilog vvp yosys; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in rtl/gain_ctrl.sv rtl/lugsca_model.sv benches/logic_tb.sv benches/logic_reset_tb.sv \
    scripts/synth_logic.tcl "$netlist_json" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done

# the gate-level netlist must come from the present RTL
for source in rtl/gain_ctrl.sv scripts/synth_logic.tcl; do
    [ "$source" -nt "$netlist_json" ] && fail "$netlist_json is older than $source (make logic)"
done

run=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$run" || fail "cannot make $run"
run=$(cd "$run" && pwd)

# gate-level netlist of gain_ctrl on sky130_fd_sc_hd
yosys -q -l "$run/yosys.log" -p "read_json \"$netlist_json\"; write_verilog -noattr \"$run/gain_ctrl_gates.v\"" \
    > /dev/null 2>&1 || fail "yosys could not write the gate-level netlist" "$run/yosys.log"
grep -q '^module gain_ctrl' "$run/gain_ctrl_gates.v" || fail "no gain_ctrl in the gate-level netlist"

compile() {
    local name=$1
    shift
    iverilog -g2012 -o "$run/$name.vvp" "$@" > "$run/$name.compile.log" 2>&1 ||
        fail "$name does not compile" "$run/$name.compile.log"
}

simulate() {
    local program=$1 name=$2
    shift 2
    (cd "$run" && vvp -n "$program.vvp" "$@") < /dev/null > "$run/$name.log" 2>&1 ||
        fail "$name stopped with an error" "$run/$name.log"
}

# the one value of "NAME = integer" in a log, or a failure
count() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name *=" "$log")
    [ -n "$lines" ] || fail "$log has no $name" "$log"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$log gives $name more than once" "$log"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || fail "$log: cannot read '$lines'" "$log"
    echo "$((10#${BASH_REMATCH[1]}))"
}

compile logic_tb benches/logic_tb.sv rtl/lugsca_model.sv rtl/gain_ctrl.sv
compile logic_reset_rtl benches/logic_reset_tb.sv rtl/lugsca_model.sv rtl/gain_ctrl.sv
# the kit's files set default_nettype none, so they come last
compile logic_reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 benches/logic_reset_tb.sv rtl/lugsca_model.sv \
    "$run/gain_ctrl_gates.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

simulate logic_tb logic_tb_quiet +model_noise=0 +model_seed=1
simulate logic_tb logic_tb_noisy +model_noise=1 +model_seed=2
simulate logic_reset_rtl logic_reset_rtl +model_seed=3
simulate logic_reset_gates logic_reset_gates +model_seed=3

quiet_checks=$(count "$run/logic_tb_quiet.log" checks) || exit 1
quiet_failures=$(count "$run/logic_tb_quiet.log" failures) || exit 1
noisy_checks=$(count "$run/logic_tb_noisy.log" checks) || exit 1
noisy_failures=$(count "$run/logic_tb_noisy.log" failures) || exit 1
rtl_checks=$(count "$run/logic_reset_rtl.log" reset_checks) || exit 1
rtl_unknowns=$(count "$run/logic_reset_rtl.log" reset_unknowns) || exit 1
gate_checks=$(count "$run/logic_reset_gates.log" reset_checks) || exit 1
gate_unknowns=$(count "$run/logic_reset_gates.log" reset_unknowns) || exit 1

for checks in "$quiet_checks" "$noisy_checks" "$rtl_checks" "$gate_checks"; do
    [ "$checks" -gt 0 ] || fail "a run made no checks"
done

echo "model with noise off: $quiet_failures of $quiet_checks checks failed"
echo "model with noise on: $noisy_failures of $noisy_checks checks failed"
echo "reset, RTL: $rtl_unknowns unknown of $rtl_checks outputs checked"
echo "reset, sky130_fd_sc_hd gates: $gate_unknowns unknown of $gate_checks outputs checked"
echo "checks = $((quiet_checks + noisy_checks))"
echo "reset_checks = $((rtl_checks + gate_checks))"
echo "reset_unknowns = $((rtl_unknowns + gate_unknowns))"
echo "failures = $((quiet_failures + noisy_failures))"
