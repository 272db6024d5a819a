#!/usr/bin/env bash
# wakdet checks
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0
failed=0
SIGNOFF_TIMEOUT=${SIGNOFF_TIMEOUT:-5400}
start=$(date +%s)

# record one result
count() {
  if [ "$1" -eq 0 ]; then passed=$((passed + 1)); echo "check: $2 passed"
  else failed=$((failed + 1)); echo "check: $2 FAILED"; fi
}

# build from source
echo "check: building netlists and logic"
make -s clean
make -s all
count $? "build"

# measurement tests
echo "check: measurement tests"
python3 - <<'PY' 2>&1 | tee build/unittest.log
import unittest
suite = unittest.defaultTestLoader.discover("tests")
result = unittest.TextTestRunner(verbosity=2).run(suite)
print(f"unittest: {result.testsRun} run, {len(result.failures) + len(result.errors)} failed")
PY
tests_run=$(sed -n 's/^unittest: \([0-9]*\) run, .*/\1/p' build/unittest.log)
tests_failed=$(sed -n 's/^unittest: [0-9]* run, \([0-9]*\) failed/\1/p' build/unittest.log)
tests_run=${tests_run:-0}
tests_failed=${tests_failed:-0}
if [ "$tests_run" -eq 0 ]; then
  failed=$((failed + 1)); echo "check: no measurement test ran"
else
  passed=$((passed + tests_run - tests_failed)); failed=$((failed + tests_failed))
fi

# sign-off of every configuration
for config in signoff/*.toml; do
  case "$config" in *.limits.toml|signoff/scratch_*) continue ;; esac
  # a run past the time-out is a failure, not a verdict
  log="build/$(basename "$config" .toml).signoff.log"
  echo "check: signoff run $config (time-out ${SIGNOFF_TIMEOUT} s)"
  timeout "$SIGNOFF_TIMEOUT" signoff run "$config" 2>&1 | tee "$log"
  status=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "$log")
  if [ "$status" -eq 124 ]; then
    count 1 "signoff $config (timed out after ${SIGNOFF_TIMEOUT} s)"
    continue
  fi
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) count 0 "signoff $config ($verdict)" ;;
    *) count 1 "signoff $config ($verdict)" ;;
  esac
done

# open items
echo "check: signoff/pending"
if [ ! -f signoff/pending ]; then
  failed=$((failed + 1)); echo "check: no pending list"
fi
cat signoff/pending 2>/dev/null
pending=$(cat signoff/pending 2>/dev/null | grep -c .)

echo "check: wall time $(( $(date +%s) - start )) s on $(nproc) cores"
echo "$passed passed, $failed failed, $pending pending"
[ "$failed" -eq 0 ]
