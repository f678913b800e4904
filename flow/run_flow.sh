#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run_flow.sh   blechop_ctrl through the stock flow, then timed
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/blechop_ctrl/base

fail() { echo "run_flow.sh: $*" >&2; exit 1; }

# Flow
# Every run starts from an empty work folder, so no stage is taken over from
# an earlier run.
run_flow() {
  rm -rf logs objects reports results timing
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$out" NUM_CORES=2 finish > flow.log 2>&1 \
    || fail "the flow stopped, see $out/flow.log"
}

# Timing
# One session for each corner, with that corner's Liberty and parasitics only.
# RC is scaled 11 % up at the slow corner and down at the fast one.
run_timing() {
  local corner name scale liberty
  mkdir -p timing
  for corner in slow:1.11:sg13g2_stdcell_slow_1p08V_125C \
                fast:0.89:sg13g2_stdcell_fast_1p32V_m40C; do
    IFS=: read -r name scale liberty <<< "$corner"
    TIMING_CORNER=$name TIMING_RC_SCALE=$scale \
    TIMING_LIBERTY=$platform/lib/$liberty.lib \
    TIMING_DB=$results/6_final.odb \
    TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_RULES=$platform/rcx_patterns.rules \
    TIMING_SPEF=$out/timing/$name.spef \
      openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
        > "timing/$name.rpt" 2>&1 \
      || fail "timing at $name stopped, see $out/timing/$name.rpt"
  done
}

# Run
TIMEFORMAT='run_flow.sh: cpu user %U s, system %S s, wall %R s'
mkdir -p "$out"
cd "$out"
time { run_flow; run_timing; }

# Figures
python3 "$root/flow/flow_report.py" "$out" || fail "no figures"
