#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() { echo "flow: $*" >&2; exit 1; }

# tools and kit
for tool in make openroad yosys klayout python3 sed; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME '${FLOW_HOME:-}'"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130A under PDK_ROOT '${PDK_ROOT:-}'"
export PDK_ROOT

# a calling make's flags and command-line variables would reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"

# stock flow
# make runs in the work folder, so that nothing a tool leaves in its own folder lands in FLOW_HOME
results=$work/results/sky130hd/gain_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
(cd "$work" && "${orfs[@]}" > "$work/flow.log" 2>&1) ||
  { tail -30 "$work/flow.log" >&2; fail "the stock flow failed (log in $work/flow.log)"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# DRC of the GDS
# the stock deck asks for four threads, so a copy that uses one is run
deck=$work/sky130hd_one_thread.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)$' "$deck" || fail "the DRC deck's thread count was not found"
(cd "$work" && "${orfs[@]}" KLAYOUT_DRC_FILE="$deck" drc > "$work/drc.log" 2>&1) ||
  { tail -30 "$work/drc.log" >&2; fail "KLayout DRC failed (log in $work/drc.log)"; }

# timing, one corner a session, with the flow's own Liberty of each
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  liberty=$(cd "$work" && "${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p") || fail "the flow cannot print $key"
  [ -f "$liberty" ] || fail "$key is not one Liberty file: '$liberty'"
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_splash -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
    { tail -20 "$work/sta_$corner.log" >&2; fail "STA at the $corner corner failed (log in $work/sta_$corner.log)"; }
done

python3 "$root/benches/flow_figures.py" --slow "$work/sta_slow.log" --fast "$work/sta_fast.log" \
  --route "$work/logs/sky130hd/gain_ctrl/base/5_2_route.json" --drc "$work/reports/sky130hd/gain_ctrl/base/6_drc.lyrdb"
