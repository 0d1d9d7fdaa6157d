#!/usr/bin/env bash
# Runs the access bench with tight integration (gear, reltol 1e-4, 20 ps steps) beside the
# bench as CI runs it, at tt_1p20V_27C and ss_1p08V_m20C.
set -eu
cd "$(dirname "$0")/.."
OUT=build/reference
mkdir -p "$OUT"
sed -e 's/^\.options .*/.options method=gear klu noopiter abstol=1e-10 vntol=1e-5 reltol=1e-4/' \
    -e 's/^tran 0\.2n 250n$/tran 0.2n 250n 0 20p/' benches/access.sp > "$OUT/access.sp"
grep -q '^tran 0.2n 250n 0 20p$' "$OUT/access.sp" || { echo "access.sp no longer has the expected tran line"; exit 1; }
# The tight run takes several times the bench's own time limit.
printf 'include = "signoff/sram32x8.toml"\npatience = 5\n' > "$OUT/reference.toml"
for corner in tt_1p20V_27C ss_1p08V_m20C; do
  signoff sim "$OUT/reference.toml" access --corner $corner -D access_deck=$OUT/access.sp \
    -j 2 --out "$OUT/reference_$corner" > "$OUT/reference_$corner.log" 2>&1 &
  signoff sim signoff/sram32x8.toml access --corner $corner \
    -j 2 --out "$OUT/ci_$corner" > "$OUT/ci_$corner.log" 2>&1 &
done
wait
tail -n 3 "$OUT"/*.log
