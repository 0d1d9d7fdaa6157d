#!/usr/bin/env bash
# Runs each block's shortest bench once at the supply and temperature crossings that the five
# corners leave out. The six points of a bench run side by side; results land in
# build/crossings/, one folder a run, and summary.txt.
set -u
cd "$(dirname "$0")/.."
CONFIG=signoff/sram32x8.toml
OUT=build/crossings
JOBS=${JOBS:-1}
BENCHES=${BENCHES:-"rsnm wtv offset write_hold cell_leakage window decode"}
SAMPLED="rsnm wtv offset window"  # benches whose rows have mismatch samples

# name  base corner  vdd  temp
POINTS="
ss_1p32V_m20C ss_1p08V_m20C 1.32 -20
ss_1p08V_85C ss_1p08V_m20C 1.08 85
ff_1p08V_85C ff_1p32V_85C 1.08 85
ff_1p32V_m20C ff_1p32V_85C 1.32 -20
sf_1p32V_85C sf_1p08V_m20C 1.32 85
fs_1p32V_m20C fs_1p08V_85C 1.32 -20
"

mkdir -p "$OUT"
[ -n "${APPEND:-}" ] || : > "$OUT/summary.txt"
status=0
for bench in $BENCHES; do
  folders=()
  while read -r name corner vdd temp; do
    [ -n "$name" ] || continue
    # The read margin row is set at 1.08 V, so its crossings are of process and temperature.
    if [ "$bench" = rsnm ]; then
      vdd=1.08
      name=${name/1p32V/1p08V}
    fi
    folder="$OUT/${bench}_${name}"
    samples=0
    [[ " $SAMPLED " == *" $bench "* ]] && samples=10
    command=(signoff sim "$CONFIG" "$bench" --corner "$corner" --at "vdd=$vdd" --at "vdda=$vdd"
             --at "temp=$temp" --samples "$samples" -j "$JOBS" --out "$folder")
    echo "${command[*]}" > "$folder.command"
    "${command[@]}" > "$folder.log" 2>&1 &
    folders+=("$folder")
  done <<< "$POINTS"
  wait
  for folder in "${folders[@]}"; do
    echo "== $(cat "$folder.command")" >> "$OUT/summary.txt"
    grep -v '^Not a sign-off' "$folder.log" | tail -n 4 >> "$OUT/summary.txt"
    grep -q '^row .*, met' "$folder.log" || status=1
  done
done
tail -n 200 "$OUT/summary.txt"
exit $status
