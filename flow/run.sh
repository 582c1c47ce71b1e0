#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/coifa_ctrl/base
kit_lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# abc can hang with a long TMPDIR, and an outer make's flags must not reach the flow's own make
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"
begin=$(date +%s)

# stock flow, then its KLayout DRC
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
if ! "${orfs[@]}" >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# the platform's deck asks for 4 threads, so a copy with 2 is run
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
grep -q 'threads(4)' "$deck" || fail "the thread count of $deck has changed"
sed 's/threads(4)/threads(2)/' "$deck" >"$work/sky130hd.lydrc"
if ! "${orfs[@]}" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc >"$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log" >&2
  fail "the DRC failed, see $work/drc.log"
fi

# timing at each corner alone, and the physical figures once
timing() {
  COIFA_RESULTS=$results COIFA_SDC=$root/flow/coifa_ctrl.sdc COIFA_CORNER=$1 COIFA_LIB=$kit_lib/$2 \
    COIFA_PHYSICAL=$3 openroad -no_init -threads 1 -exit "$root/flow/report.tcl" >"$work/report_$1.log" 2>&1 \
    || fail "the report at $1 failed, see $work/report_$1.log"
}
timing slow sky130_fd_sc_hd__ss_100C_1v60.lib 1
timing fast sky130_fd_sc_hd__ff_n40C_1v95.lib 0

echo "flow time: $(( $(date +%s) - begin )) s"
exec "$root/flow/figures.sh" "$work"
