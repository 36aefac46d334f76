#!/usr/bin/env bash
# Every configuration in signoff/, whole, as CI runs them. Prints the time of each bench and the
# pending list, and fails on any verdict other than PASS or OPEN.
set -uo pipefail

status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    start=$(date +%s)
    signoff run "$config"
    result=$?
    echo "signoff run $config: exit $result after $(( $(date +%s) - start )) s"
    if [ -d "build/signoff/$name/spec" ]; then
        python3 scripts/bench_times.py "build/signoff/$name/spec" || status=1
    else
        echo "no bench folders in build/signoff/$name/spec" >&2
        status=1
    fi
    [ "$result" -eq 0 ] || status=1
done

echo "signoff/pending:"
cat signoff/pending
exit $status
