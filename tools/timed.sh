#!/usr/bin/env bash
# Stage timer
set -u

name=$1
shift
start=$(date +%s)
echo "=== stage $name"
"$@"
status=$?

# Report wall time and the CPU time of finished children
elapsed=$(( $(date +%s) - start ))
# Redirect the builtin instead of piping it, because a pipeline runs it in a subshell that has no children.
record=$(mktemp)
times > "$record"
cpu=$(tail -n 1 "$record" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }')
rm -f "$record"
echo "=== stage $name: ${elapsed} s wall, ${cpu} s CPU, exit ${status}"
exit "$status"
