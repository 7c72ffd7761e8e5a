#!/usr/bin/env bash
# ============================================================================
# stage.sh  --  run one stage, report its wall time and core-seconds
# ============================================================================

set -u
name=$1
shift
mkdir -p build
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)

# children's user and system time; times must not run in a subshell, which has no children
record=$(mktemp)
times > "$record"
core=$(sed -n 2p "$record" | awk '{
    total = 0
    for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
    printf "%.1f", total }')
rm -f "$record"
wall=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')
line=$(printf 'stage %-12s wall %8s s  core %8s s  exit %d' "$name" "$wall" "$core" "$status")
echo "$line"
echo "$line" >> build/stages.txt
exit "$status"
