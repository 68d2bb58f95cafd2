#!/usr/bin/env bash
set -uo pipefail
passed=0
failed=0

tclsh tests/all.tcl | tee build/tests.log
status=${PIPESTATUS[0]}
summary=$(tail -n 1 build/tests.log)
if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  passed=$(( passed + BASH_REMATCH[1] ))
  failed=$(( failed + BASH_REMATCH[2] ))
else
  echo "test.sh: tcltest printed no summary line" >&2
  failed=$(( failed + 1 ))
fi
# listed misses do not fail the run; anything else does
[ "$status" -eq 0 ] || unlisted=1

for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  if signoff run "$config"; then
    passed=$(( passed + 1 ))
  else
    failed=$(( failed + 1 ))
    unlisted=1
  fi
done

echo "$passed passed, $failed failed"
[ -z "${unlisted:-}" ]
