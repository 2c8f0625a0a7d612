#!/usr/bin/env bash
# figures.sh CONFIG BENCH CORNER [signoff sim options]: one bench at one corner, its printed figures
set -uo pipefail
config=$1 bench=$2 corner=$3
shift 3
name=$(basename "$config" .toml)
run=build/signoff/$name.sim.$bench/spec/$bench/$corner

echo "== $bench $corner"
if ! signoff sim "$config" "$bench" --corner "$corner" "$@" > "build/figures.$name.$bench.log" 2>&1; then
	tail -5 "build/figures.$name.$bench.log"
	echo "failed: $bench at $corner"
	exit 1
fi
grep -hE '^[a-z_0-9]+ = ' "$run/run.log" "$run/command.log" 2>/dev/null
cat "$run/post.log" 2>/dev/null
grep -E '^row ' "build/figures.$name.$bench.log"
exit 0
