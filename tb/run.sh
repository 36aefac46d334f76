#!/usr/bin/env bash
set -uo pipefail

root=$(pwd)
run_dir=${SIGNOFF_DIR:-build/tb}
mkdir -p "$run_dir"
cd "$run_dir" || exit 1

# Compiles one top, runs it, and prints its log
simulate() {
    local top=$1
    shift
    rm -f "$top.vvp" "$top.log"
    if ! iverilog -g2012 -Wall -o "$top.vvp" -s "$top" "$@"; then
        echo "$top: compile failed" >&2
        return 1
    fi
    vvp -n "$top.vvp" > "$top.log" 2>&1
    local status=$?
    cat "$top.log"
    if [ "$status" -ne 0 ]; then
        echo "$top: vvp exit $status" >&2
        return 1
    fi
}

# Exactly one figure line in the log, or the bench fails
figure() {
    local top=$1 name=$2
    local count
    count=$(grep -cE "^$name = [0-9]+$" "$top.log" 2>/dev/null)
    if [ "$count" != 1 ]; then
        echo "$top: ${count:-no} lines of '$name = N' in $top.log" >&2
        return 1
    fi
}

status=0

# SEQUENCER AROUND THE MODEL
simulate sequencer_tb "$root/tb/sequencer_tb.sv" "$root/rtl/sequencer.sv" \
    "$root/model/ludex_channel.sv" || status=1
figure sequencer_tb failures || status=1

# RESET
simulate reset_tb "$root/tb/reset_tb.sv" "$root/rtl/sequencer.sv" || status=1
figure reset_tb unknown_outputs || status=1

exit $status
