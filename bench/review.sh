#!/usr/bin/env bash
# Design-review runs: each bench at the corners its finding names, figures kept in build/review/.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/review

# signoff sim exits non-zero when a row is missed; that is a result here, so the
# status is written down and the next run goes on
run() {
  local name=$1; shift
  echo "== $name: signoff sim signoff/crossldo.toml $*"
  local status=0
  signoff sim signoff/crossldo.toml "$@" > "build/review/$name.txt" 2>&1 || status=$?
  cat "build/review/$name.txt"
  echo "exit status $status" | tee -a "build/review/$name.txt"
}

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
run latch latch
for corner in slow_cold slow_hot fast_cold fast_hot; do
  run latch_$corner latch --corner $corner --samples 10
done
run quiescent_blocks quiescent_blocks --corner tt
run pass_gate pass_gate
