#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=${1:-$root/build/seq/sd_seq_syn.v}
work=${2:-${SIGNOFF_DIR:-$root/build/seq_reset}}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

die() {
  echo "seq_reset: $*" >&2
  exit 1
}

[ -f "$netlist" ] || die "no netlist $netlist"
for model in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$model" ] || die "no cell models $model"
done
mkdir -p "$work" || die "can't make $work"

# The bench goes first so that its timescale covers the netlist.
iverilog -g2012 -s seq_reset -o "$work/seq_reset.vvp" "$root/benches/seq/seq_reset.sv" "$netlist" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/seq_reset_build.log" 2>&1 \
  || { cat "$work/seq_reset_build.log" >&2; die "build failed"; }

vvp -n "$work/seq_reset.vvp" > "$work/seq_reset.log" 2>&1
status=$?
grep -E '^case ' "$work/seq_reset.log"
[ $status -eq 0 ] || { tail -n 20 "$work/seq_reset.log" >&2; die "vvp exited with $status"; }

counts=$(grep -E '^unknown_outputs = [0-9]+$' "$work/seq_reset.log")
[ "$(printf '%s\n' "$counts" | grep -c .)" -eq 1 ] || die "no single unknown_outputs line"
echo "$counts"
