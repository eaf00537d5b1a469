#!/usr/bin/env bash
# The project's test command: the Python tests, the logic's bench, the sign-off, the pending list.
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on signoff/pending.
set -uo pipefail
cd "$(dirname "$0")/.."
python3 -m pytest -q tests
rc=$?
if [ $rc -ne 0 ]; then echo "tests: pytest failed ($rc)"; exit $rc; fi
# the logic's self-checking bench (Icarus), with its reset test
make check-logic
rc=$?
if [ $rc -ne 0 ]; then echo "tests: make check-logic failed ($rc)"; exit $rc; fi
t0=$(date +%s)
signoff run signoff/hound-ladder.toml | tee build/signoff.log
rc=${PIPESTATUS[0]}
echo "tests: sign-off took $(( $(date +%s) - t0 )) s"
echo "--- signoff/pending ---"
cat signoff/pending
# each bench's time at each corner: from its deck's start (run.sp written) to its last log line
echo "--- bench times (s) ---"
for d in build/signoff/hound-ladder/spec/*/*/; do
  if [ -f "$d/run.sp" ] && [ -f "$d/run.log" ]; then
    echo "$(basename "$(dirname "$d")") $(basename "$d") $(( $(stat -c %Y "$d/run.log") - $(stat -c %Y "$d/run.sp") ))"
  fi
done
last=$(tail -n 1 build/signoff.log)
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;;
  *) echo "tests: the sign-off did not end in PASS or OPEN: $last"; exit 1 ;;
esac
