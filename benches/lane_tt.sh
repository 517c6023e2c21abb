#!/usr/bin/env bash
# make lane: signoff's simulation of the lane bench at tt, its steps shown as they run (the
# bench's own log), then signoff's rows, the lane's figures and doc/plots/eye_tt.png whatever
# the rows say; the exit status is signoff's (0 only when every row of the bench is met).
set -u
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
run=build/signoff/gigdq.sim.lane/spec/lane/tt
out=build/lane_tt.out
mkdir -p build
echo "lane at tt: signoff sim signoff/gigdq.toml lane --corner tt (about 20 minutes, three decks at once at most; the steps follow)"
signoff sim signoff/gigdq.toml lane --corner tt > "$out" 2>&1 &
pid=$!
while kill -0 "$pid" 2>/dev/null && [ ! -f "$run/command.log" ]; do sleep 2; done
[ -f "$run/command.log" ] && tail -n +1 -f --pid="$pid" "$run/command.log" | grep --line-buffered '^# '
wait "$pid"
rc=$?
echo "---- signoff (rows of the lane bench at tt; $out)"
cat "$out"
echo "---- the lane's figures ($run/command.log)"
grep -E '^(errors|bits_checked|eye_height_mv|eye_width_ui|sample_offset_[rf]_ps|ui_spread_ps|model_height_error_pct|model_width_error_pct|lane_traniter_per_bit|lane_cpu_s_per_bit|lane_energy_pj_per_bit|qec_fail|ffe|t[0-3]|dcd) = ' \
  "$run/command.log" 2>/dev/null || echo "no figures: the bench did not get as far (see $run/command.log)"
if [ -f "$run/lane/lane_eye.npz" ]; then
  "$PYTHON" benches/plot_eye.py "$run/lane" doc/plots/eye_tt.png && echo "eye plot: doc/plots/eye_tt.png" || rc=1
else
  echo "no eye plot: the lane deck did not finish ($run/lane)"; rc=1
fi
[ "$rc" -eq 0 ] && echo "lane at tt: every row of the bench met" || echo "lane at tt: exit $rc (a row missed or the bench failed: see the rows above)"
exit "$rc"
