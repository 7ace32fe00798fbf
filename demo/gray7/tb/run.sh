#!/bin/sh
# Simulates the Gray counter netlist with the cell and kit models: usage run.sh NETLIST...
set -eu
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
[ $# -gt 0 ] || { echo "usage: $0 NETLIST..." >&2; exit 2; }

root=$(cd "$(dirname "$0")/../../.." && pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=${GRAY7_TB_DIR:-$root/build/gray7_tb}
name=$(basename "$1" .v)
mkdir -p "$out"

[ -s "$kit/sg13g2_stdcell.v" ] || { echo "gray7_tb FAIL: no kit models in $kit" >&2; exit 1; }
for netlist in "$@"; do
	[ -s "$netlist" ] || { echo "gray7_tb FAIL: no netlist $netlist" >&2; exit 1; }
done

iverilog -g2012 -gspecify -s gray7_tb -o "$out/$name.vvp" "$root/demo/gray7/tb/gray7_tb.v" "$@" \
	"$root"/cells/*/*.v -l "$kit/sg13g2_stdcell.v" -l "$kit/sg13g2_udp.v" > "$out/$name.compile.log" 2>&1 \
	|| { cat "$out/$name.compile.log"; echo "gray7_tb FAIL: $* does not compile" >&2; exit 1; }

status=0
vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || status=$?
cat "$out/$name.log"
[ $status -eq 0 ] || { echo "gray7_tb FAIL: vvp exited with $status on $*" >&2; exit 1; }
grep -q "^gray7_tb PASS" "$out/$name.log" || { echo "gray7_tb FAIL: no PASS line from $*" >&2; exit 1; }
