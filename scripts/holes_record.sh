#!/usr/bin/env bash
# Writes the record of a hole sweep from its log and its table: holes_record.sh LOG SPEC COMMIT
set -euo pipefail
log=$1
spec=$2
commit=$3

verdict=$(grep -E '^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)' "$log" | tail -n 1 || true)
if [ -z "$verdict" ]; then
    echo "no verdict in $log" >&2
    exit 1
fi
if [ ! -s "$spec/table.md" ]; then
    echo "no table in $spec" >&2
    exit 1
fi

echo "# Hole sweep"
echo
echo "Written by \`make holes\` (scripts/holes_record.sh) from \`signoff run sweeps/holes.toml\` on"
echo "commit $commit, $(date -u +%Y-%m-%d). Every hole row at every corner, kept whatever the verdict."
echo
echo "Verdict: \`$verdict\`"
echo
grep -E '^CPU ' "$log" | sed 's/^/    /' || true
echo
cat "$spec/table.md"
