#!/usr/bin/env bash
# cpu time of one library load and of one chain transient at the typical corner
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cat > "$work/load.sp" <<DECK
library load alone
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xm d d 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd d 0 0.9
.control
set num_threads=1
op
.endc
.end
DECK
( cd "$work" && /usr/bin/time -f "timing: library load %U s user, %e s wall" ngspice -b load.sp >/dev/null )
/usr/bin/time -o "$work/chain.time" -f "timing: chain transient at tt_027C_1v80 %U s user, %e s wall" \
	signoff sim signoff/plavro.toml chain --corner tt_027C_1v80 >"$work/chain.log" 2>&1 \
	|| { cat "$work/chain.log"; exit 1; }
cat "$work/chain.time"
grep -h "^chain tt_027C_1v80" "$work/chain.log"
