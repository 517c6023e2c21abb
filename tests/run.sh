#!/usr/bin/env bash
# make test: the project's own checks, then sign-off. Each own check that fails, and a sign-off
# verdict of FAIL or ERROR, fails the run; a check that cannot run counts as failed.
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in signoff/pending,
# which is printed at the end.
set -u
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
passed=0
failed=0
failures=()

step() {  # step NAME COMMAND...
  local name=$1; shift
  echo "==== $name: $*"
  if "$@"; then
    passed=$((passed + 1)); echo "==== $name: passed"
  else
    failed=$((failed + 1)); failures+=("$name"); echo "==== $name: FAILED"
  fi
}

step channel make --no-print-directory channel
step unit "$PYTHON" -m pytest -q tests
step stimulus bash -c "$PYTHON benches/lane_stim.py build/lane_stim.check && \
  diff -q build/lane_stim.check benches/lane_stim.inc && mkdir -p build/stim && \
  $PYTHON benches/pulses_stim.py build/stim && \
  diff -q build/stim/pulses_stim.inc benches/pulses_stim.inc && \
  diff -q build/stim/latency_stim.inc benches/latency_stim.inc"

# the drawn mux4 (build/layout/mux4.gds), which both configurations take
step layout make --no-print-directory layout

# both configurations at once (each writes only build/signoff/NAME): mux4's short run fills the
# cores that gigdq's long lane chains leave idle; its output is printed when it ends
verdicts=()
mkdir -p build
signoff run signoff/mux4.toml > build/signoff.mux4.out 2>&1 &
mux4_pid=$!
echo "==== signoff: signoff run signoff/gigdq.toml"
signoff run signoff/gigdq.toml 2>&1 | tee build/signoff.gigdq.out
wait "$mux4_pid"
echo "==== signoff: signoff run signoff/mux4.toml"
cat build/signoff.mux4.out
for cfg in gigdq mux4; do
  verdict=$(tail -n 1 "build/signoff.$cfg.out")
  verdicts+=("$cfg: $verdict")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); failures+=("signoff $cfg") ;;
  esac
done

echo
echo "==== signoff/pending: what is not met or not built yet (each row still runs where it can)"
cat signoff/pending
echo
for v in "${verdicts[@]}"; do echo "==== sign-off verdict, $v (only SIGNOFF PASS is signed off)"; done
[ ${#failures[@]} -gt 0 ] && echo "failed: ${failures[*]}"
echo "gigdq: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
