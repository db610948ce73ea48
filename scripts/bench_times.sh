#!/usr/bin/env bash
# Wall time of every bench run that signoff left under build/signoff/NAME/spec, from the first file written in
# a run's folder to the last write of its log, and each bench's longest run
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: bench_times.sh build/signoff/NAME" >&2; exit 2; }
spec="$1/spec"
[ -d "$spec" ] || { echo "bench_times: no run folders in $spec" >&2; exit 1; }

printf '%-16s %-12s %8s\n' bench run seconds
for bench_dir in "$spec"/*/; do
  bench=$(basename "$bench_dir")
  longest=0
  for run_dir in "$bench_dir"*/; do
    [ -d "$run_dir" ] || continue
    logs=$(find "$run_dir" -maxdepth 1 -name '*.log' -printf '%T@\n' | sort -n | tail -1)
    first=$(find "$run_dir" -maxdepth 1 -type f -printf '%T@\n' | sort -n | head -1)
    [ -n "$logs" ] && [ -n "$first" ] || { printf '%-16s %-12s %8s\n' "$bench" "$(basename "$run_dir")" "no log"; continue; }
    seconds=$(awk -v a="$first" -v b="$logs" 'BEGIN { printf "%.0f", b - a }')
    printf '%-16s %-12s %8s\n' "$bench" "$(basename "$run_dir")" "$seconds"
    [ "$seconds" -gt "$longest" ] && longest=$seconds
  done
  printf '%-16s %-12s %8s\n' "$bench" longest "$longest"
done
