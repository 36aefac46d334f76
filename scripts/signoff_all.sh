#!/usr/bin/env bash
# Every configuration in signoff/, whole, as CI runs them. Prints the time of each bench, the CPU
# of each configuration and the pending list, and fails on any verdict other than PASS or OPEN.
set -uo pipefail

logs=build/signoff_logs
mkdir -p "$logs"
rm -f "$logs"/*

run_config() {
    local config=$1 name start result
    name=$(basename "$config" .toml)
    start=$(date +%s)
    python3 scripts/cpu_time.py signoff run "$config"
    result=$?
    echo "signoff run $config: exit $result after $(( $(date +%s) - start )) s"
    if [ -d "build/signoff/$name/spec" ]; then
        python3 scripts/bench_times.py "build/signoff/$name/spec" || result=1
    else
        echo "no bench folders in build/signoff/$name/spec" >&2
        result=1
    fi
    return "$result"
}

# BLOCKS BESIDE THE CHANNEL
# The drawn blocks' configurations are short and run one after another beside the channel's,
# whose longest benches leave cores idle near its end.
blocks=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml|signoff/channel.toml) continue ;; esac
    blocks+=("$config")
done
(
    for config in "${blocks[@]}"; do
        name=$(basename "$config" .toml)
        run_config "$config" > "$logs/$name.log" 2>&1 || touch "$logs/$name.failed"
    done
) &
blocks_job=$!

status=0
run_config signoff/channel.toml || status=1
wait "$blocks_job" || status=1

for config in "${blocks[@]}"; do
    name=$(basename "$config" .toml)
    cat "$logs/$name.log"
    [ ! -e "$logs/$name.failed" ] || status=1
done

echo "signoff/pending:"
cat signoff/pending
exit $status
