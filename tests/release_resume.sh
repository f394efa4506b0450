#!/usr/bin/env bash
# The release command on one pad of the CI sample, stopped during an aged unit and run again.
# CI runs it after characterising the sample, so the pad's fresh jobs come from the cache. The
# aged level is 100% of tests/cases/stress/levelup_stop.txt, at which the pad's LevelUp does not
# switch. The script fails unless:
# - the first run, killed once the level's device currents are done, left cache entries;
# - the second run simulates as many jobs as it adds cache entries, so it ran no job again that
#   had finished, and reads from the cache at least the entries that the first run added;
# - the second run names the stopped level shifter as a finding about the pad at that level,
#   leaves the unit out, and exits with 1;
# - no Liberty of that level is left in build/lib: CI wrote one from stress/example.txt before,
#   and it does not describe the netlist of this stress file.
set -euo pipefail
cd "$(dirname "$0")/.."
BIN=${BIN:-./target/release/ecpadwear}
CELL=sg13g2_IOPadTriOut16mA
CORNER=slow_1p08V_3p0V_125C
ARGS=(release --cell "$CELL" --corner "$CORNER" --stress tests/cases/stress/levelup_stop.txt --level 100 --jobs 2 --signoff-jobs 1)
LOG=build/release-resume
fail() { echo "release_resume: $*" >&2; exit 1; }
entries() { find build/cache -type f ! -name '*.partial' | wc -l; }
mkdir -p "$LOG" build/cache

# FIRST RUN, STOPPED BY COUNT: once the level's four device currents are done
before=$(entries)
setsid "$BIN" "${ARGS[@]}" > "$LOG/first.out" 2> "$LOG/first.err" &
pid=$!
until grep -qs "level 100% device currents: 4/4 jobs" "$LOG/first.err"; do
    kill -0 "$pid" 2>/dev/null || fail "the first run ended before its level-100 device currents were done (see $LOG/first.err)"
    sleep 0.2
done
kill -KILL -- "-$pid"
wait "$pid" && fail "the first run was not stopped"
first=$(( $(entries) - before ))
[ "$first" -gt 0 ] || fail "the stopped run left no cache entry"
echo "release_resume: the stopped run added $first cache entries"

# SECOND RUN
before=$(entries)
status=0
"$BIN" "${ARGS[@]}" > "$LOG/second.out" 2> "$LOG/second.err" || status=$?
added=$(( $(entries) - before ))
line=$(grep -E '^release: [0-9]+ jobs simulated, [0-9]+ from the cache' "$LOG/second.err") || fail "the second run printed no job counts (see $LOG/second.err)"
simulated=$(echo "$line" | sed -E 's/^release: ([0-9]+) jobs simulated, ([0-9]+) from the cache.*/\1/')
cached=$(echo "$line" | sed -E 's/^release: ([0-9]+) jobs simulated, ([0-9]+) from the cache.*/\2/')
echo "release_resume: the second run simulated $simulated jobs, added $added cache entries and read $cached from the cache"
[ "$status" = 1 ] || fail "the second run exited with $status, not 1"
[ "$simulated" = "$added" ] || fail "the second run simulated $simulated jobs but added $added cache entries, so it ran a finished job again"
[ "$cached" -ge "$first" ] || fail "the second run read $cached jobs from the cache, fewer than the $first that the stopped run added"
grep -q "^- $CELL at $CORNER, level 100%: the level shifter .*LevelUp.* does not switch" "$LOG/second.out" || fail "the summary names no stopped level shifter at ${CORNER}_s100 (see $LOG/second.out)"
grep -q "^- unit $CELL at ${CORNER}_s100 left out: no results: not characterised" "$LOG/second.out" || fail "the summary does not leave the unit at ${CORNER}_s100 out (see $LOG/second.out)"
[ ! -e "build/lib/${CORNER}_s100/$CELL.lib" ] || fail "build/lib/${CORNER}_s100/$CELL.lib is left beside a netlist of another stress file"
echo "release_resume: pass"
