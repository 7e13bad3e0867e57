#!/usr/bin/env bash
# logic.sh: command bench of the calibration logic: its self-checking bench and its reset test in Icarus.
set -euo pipefail

rtl="${JINDAMP_CAL_RTL:-rtl/jindamp_cal.sv}"   # a patched copy in the tests
out="${SIGNOFF_DIR:-build/logic}"
tb_dir="$(dirname "$0")/../rtl/tb"

[[ -f $rtl ]] || { echo "logic.sh: no RTL at $rtl" >&2; exit 1; }
mkdir -p "$out"

# compile and run one bench; its whole output goes to $out/NAME.log
run() {
  local top=$1
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" \
        "$tb_dir/$top.sv" "$rtl" > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "logic.sh: $top did not compile" >&2
    exit 1
  fi
  if ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
    tail -20 "$out/$top.log" >&2
    echo "logic.sh: $top did not run to its end" >&2
    exit 1
  fi
}

# the one line NAME = NUMBER of a log, or a failure
figure() {
  local log=$1 name=$2 lines
  lines=$(grep -E "^$name = [0-9]+(\.[0-9]+)?\$" "$log" || true)
  if [[ $(printf '%s' "$lines" | grep -c '^' || true) -ne 1 ]]; then
    tail -20 "$log" >&2
    echo "logic.sh: $log holds no single line '$name = NUMBER'" >&2
    exit 1
  fi
  echo "$lines"
}

run jindamp_cal_tb
run jindamp_cal_reset_tb

bench=$(figure "$out/jindamp_cal_tb.log" failures)
resid=$(figure "$out/jindamp_cal_tb.log" residual_max_lsb)
cases=$(figure "$out/jindamp_cal_tb.log" cases)
reset=$(figure "$out/jindamp_cal_reset_tb.log" unknown_outputs)

grep -m 30 -E '^(FAIL|UNKNOWN)' "$out/jindamp_cal_tb.log" "$out/jindamp_cal_reset_tb.log" >&2 || true
echo "$bench"
echo "$resid"
echo "$reset"
echo "$cases"
