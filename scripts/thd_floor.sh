#!/bin/sh
# The tone's THD against amplitude and tolerance at tt (design review R36), outside CI:
# `make thd-floor`. The tone bench is run once by signoff (400 mVpp out, the corner's reltol 1e-3,
# as the row thd reads it); its run folder is then copied three times with the tone's amplitude
# and ngspice's reltol changed in the deck (800 mVpp at 1e-3, 400 and 800 mVpp at 1e-4), each run
# by hand with the kit's init file and measured by meas/tone.py. A circuit nonlinearity grows by
# 6 dB or more from 400 to 800 mVpp; a figure that does not move is the solver's floor.
# Prints one line a case; any failed run stops it (exit 1). Logs in build/runs/thd_floor/.
set -eu
fail() { echo "thd_floor: FAIL: $*" >&2; exit 1; }
[ -f signoff/amaquad.toml ] || fail "run from the project root"
for t in signoff ngspice python3; do command -v "$t" >/dev/null 2>&1 || fail "$t not found"; done

OUT=build/runs/thd_floor
rm -rf "$OUT"
mkdir -p "$OUT"
signoff sim signoff/amaquad.toml tone --corner tt --samples 0 --out "$OUT/signoff" > "$OUT/signoff.log" 2>&1 \
    || { tail -n 20 "$OUT/signoff.log" >&2; fail "signoff sim tone"; }
BASE=$OUT/signoff/spec/tone/tt
[ -f "$BASE/run.sp" ] && [ -f "$BASE/tone.txt" ] || fail "$BASE holds no run.sp or tone.txt"
INIT=$OUT/signoff/spice/.spiceinit
[ -f "$INIT" ] || fail "$INIT missing"
grep -q '^\.option .*reltol=1e-3' "$BASE/run.sp" || fail "the deck's reltol is not 1e-3"
grep -q '^\.param .*amp=0.4 ' "$BASE/run.sp" || fail "the deck's amp is not 0.4"

measure() {  # folder: THD and gain of one run
    (cd "$1" && SIGNOFF_DIR=. SIGNOFF_VDDD=1.2 SIGNOFF_VDD=1.2 PYTHONPATH="$ROOT" python3 -m meas.tone) > "$1/figures.txt" \
        || fail "meas.tone in $1"
    tr '\n' ' ' < "$1/figures.txt"
}
ROOT=$(pwd)
echo "case 400mVpp_reltol1e-3: $(measure "$BASE")"

for case in "0.8 1e-3" "0.4 1e-4" "0.8 1e-4"; do
    set -- $case
    dir=$OUT/amp$1_reltol$2
    cp -a "$BASE" "$dir"
    cp "$INIT" "$dir/.spiceinit"
    rm -f "$dir/tone.txt"
    sed -i -e "s/^\(\.option .*\)reltol=1e-3/\1reltol=$2/" -e "s/^\(\.param .*\)amp=0.4 /\1amp=$1 /" "$dir/run.sp"
    echo "$dir" >> "$OUT/cases.txt"
done
# the three cases at once, one ngspice thread each
while read -r dir; do
    (cd "$dir" && ngspice -b run.sp > run.log 2>&1; echo $? > rc) &
done < "$OUT/cases.txt"
wait
while read -r dir; do
    [ "$(cat "$dir/rc")" = 0 ] || fail "ngspice in $dir exited with $(cat "$dir/rc")"
    ! grep -q -i "timestep too small\|^error" "$dir/run.log" || fail "ngspice in $dir stopped"
    echo "case $(basename "$dir"): $(measure "$dir")"
done < "$OUT/cases.txt"
