#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
params_dir=${SEQ_TB_PARAMS:-$root/model/params}
work=${SIGNOFF_DIR:-$root/build/seq_tb}
mkdir -p "$work"

die() {
  echo "seq_tb: $*" >&2
  exit 1
}

shopt -s nullglob
params=("$params_dir"/*.txt)
[ ${#params[@]} -gt 0 ] || die "no parameter file in $params_dir"

# BUILD
iverilog -g2012 -o "$work/seq_tb.vvp" "$root/benches/seq/seq_tb.sv" "$root/rtl/sd_seq.sv" \
  "$root/model/segue_drive.sv" > "$work/seq_tb_build.log" 2>&1 || { cat "$work/seq_tb_build.log" >&2; die "build failed"; }

# ONE RUN A CORNER
# The file's name is the corner, and its supply comes from the limits' corner table.
total=0
for file in "${params[@]}"; do
  corner=$(basename "$file" .txt)
  vdd=$(python3 - "$root/signoff/segue.limits.toml" "$corner" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    corners = {entry["name"]: entry["vdd"] for entry in tomllib.load(handle).get("corner", [])}
if sys.argv[2] not in corners:
    sys.exit(f"seq_tb: no corner {sys.argv[2]} in {sys.argv[1]}")
print(corners[sys.argv[2]])
EOF
  ) || die "no supply for $file"

  log="$work/seq_tb_$corner.log"
  vvp -n "$work/seq_tb.vvp" +model_params="$file" +vdd="$vdd" +corner="$corner" > "$log" 2>&1
  status=$?
  grep -E '^(FAIL|READY|INFO) ' "$log"
  [ $status -eq 0 ] || { tail -n 20 "$log" >&2; die "vvp exited with $status at $corner"; }

  # Exactly one count, or the bench did not reach its end.
  counts=$(grep -E '^failures = [0-9]+$' "$log")
  [ "$(printf '%s\n' "$counts" | grep -c .)" -eq 1 ] || die "no single failures line at $corner"
  total=$((total + ${counts#failures = }))
done

echo "failures = $total"
