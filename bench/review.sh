#!/usr/bin/env bash
# Design-review runs: each bench at the corners its finding names, figures kept in build/review/.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/review
part=${1:-all}

# signoff sim exits non-zero when a row is missed; that is a result here, so the
# status is written down and the next run goes on
run() {
  local name=$1; shift
  local config=${CONFIG:-signoff/crossldo.toml}
  echo "== $name: signoff sim $config $*"
  local status=0
  signoff sim "$config" "$@" > "build/review/$name.txt" 2>&1 || status=$?
  cat "build/review/$name.txt"
  echo "exit status $status" | tee -a "build/review/$name.txt"
}

if [ "$part" = all ]; then
  run fast_path fast_path
  run load_step load_step
  run loop loop
  run loop_fast loop_fast --at iload=0,0.001,0.05
  run load_step_small load_step_small
  run load_step_after_startup load_step_after_startup
  run load_train load_train
  run error_amp_step error_amp_step
  run gain_stage_ac gain_stage_ac
  run gain_stage_offset gain_stage_offset --corner slow_cold --samples 10
  run load_step_slow_cold_samples load_step --corner slow_cold --samples 10
  run load_step_fast_cold_samples load_step --corner fast_cold --samples 10
  run latch latch
  for corner in slow_cold slow_hot fast_cold fast_hot; do
    run latch_$corner latch --corner $corner --samples 10
  done
  run quiescent_blocks quiescent_blocks --corner tt
  run quiescent_slow_cold_samples quiescent --corner slow_cold --samples 10
  run quiescent_fast_cold_samples quiescent --corner fast_cold --samples 10
  run pass_gate pass_gate
fi

# crossings of the specification's ranges outside the five corners, each block's shortest bench
if [ "$part" = all ] || [ "$part" = crossings ]; then
  for corner in slow_cold_bcs fast_hot_low fast_cold_wcs; do
    for bench in quiescent_blocks error_amp_step gain_stage_ac transconductor_rest pass_gate loop load_step; do
      CONFIG=bench/crossings.toml run crossing_${corner}_$bench $bench --corner $corner
    done
  done
fi
