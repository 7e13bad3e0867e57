#!/usr/bin/env bash
# run.sh: jindamp_cal through the kit's stock OpenROAD flow, then its route and slack figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=${PYTHON:-python3}   # figures.py needs only the standard library
work=$root/build/flow
config=$root/flow/jindamp_cal/config.mk
: "${PDK_ROOT:?PDK_ROOT is not set}"

# A fresh run each time: the figures never come from an earlier run's files.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow_make() {
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$@"
}

if ! flow_make finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# a variable of the flow as its make files set it; empty is an error
flow_var() {
  local value
  value=$(flow_make --no-print-directory "print-$1" | sed -n "s/^$1: //p")
  [[ -n $value ]] || { echo "run.sh: the flow sets no $1" >&2; exit 1; }
  echo "$value"
}
results=$(flow_var RESULTS_DIR)
logs=$(flow_var LOG_DIR)
slow_lib=$(flow_var SLOW_LIB_FILES)
fast_lib=$(flow_var FAST_LIB_FILES)

# one openroad session for each corner, with only that corner's Liberty loaded
for corner in slow fast; do
  lib_var=${corner}_lib
  LIBERTY=${!lib_var} RESULTS=$results SDC=$root/flow/jindamp_cal/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
    > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.log" >&2; echo "run.sh: timing at $corner failed" >&2; exit 1; }
done

# under signoff, its run folder keeps the timing sessions' logs too
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  cp "$work"/slack_slow.log "$work"/slack_fast.log "$SIGNOFF_DIR"/
fi

cd "$root"
"$python" "$root/flow/figures.py" \
  --route "$logs/5_2_route.log" \
  --slow "$work/slack_slow.log" --fast "$work/slack_fast.log"
