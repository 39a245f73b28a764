#!/bin/sh
# The sequencer's self-checking bench around the real-number model, in Icarus
# (benches/seq_tb.sv: wake-up counts and order, pd at every point of a wake-up, the clock stopped
# low and high, unknown outputs, the model's outputs at ready and in power-down). Prints
#   bench_checks = M       checks made (at least CHECKS_PLANNED, what the bench plans)
#   bench_failures = N     failed checks (row logic_bench: at most 0)
# Exits non-zero, and prints neither figure, when iverilog or vvp is missing, a file is missing, the
# compile fails, the run exits non-zero or stops before its END line, a RESULT line is missing,
# repeated or garbled, the count of FAIL lines differs from RESULT failures, or the bench made fewer
# checks than it plans.
# Usage: scripts/logic_bench.sh [RTL.sv [PARAMS]]  (defaults rtl/amaquad_seq.sv,
# benches/seq_tb.params), from the project root. The model is model/amaquad_model.sv (MODEL_SV
# overrides it). Works in $SIGNOFF_DIR when signoff sets it, else in build/logic.
set -eu

fail() { echo "logic_bench: FAIL: $*" >&2; exit 1; }

# checks that benches/seq_tb.sv makes on every run (they do not depend on what the design does):
# change it with the bench
CHECKS_PLANNED=51764

RTL=${1:-rtl/amaquad_seq.sv}
PARAMS=${2:-benches/seq_tb.params}
MODEL=${MODEL_SV:-model/amaquad_model.sv}
TB=benches/seq_tb.sv
for t in iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || fail "$t not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
STD=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
KITV="$STD/verilog/sg13g2_stdcell.v $STD/verilog/sg13g2_udp.v"
for f in "$RTL" "$MODEL" "$TB" "$PARAMS" $KITV; do [ -f "$f" ] || fail "$f missing"; done

OUT=${SIGNOFF_DIR:-build/logic}
mkdir -p "$OUT"
LOG=$OUT/seq_tb.log
rm -f "$OUT/seq_tb.vvp" "$LOG"

iverilog -g2012 -o "$OUT/seq_tb.vvp" "$TB" "$MODEL" "$RTL" $KITV >"$OUT/seq_tb.compile.log" 2>&1 \
    || { cat "$OUT/seq_tb.compile.log" >&2; fail "iverilog failed"; }
rc=0
vvp -n "$OUT/seq_tb.vvp" "+amaquad_params=$PARAMS" >"$LOG" 2>&1 || rc=$?
[ "$rc" -eq 0 ] || { tail -n 20 "$LOG" >&2; fail "vvp exited with $rc"; }
[ "$(tail -n 1 "$LOG")" = "END seq_tb" ] || { tail -n 20 "$LOG" >&2; fail "the run did not reach its end"; }

# one RESULT line for each name, a whole number each
. scripts/result_value.sh
failures=$(value failures)
checks=$(value checks)
[ "$checks" -ge "$CHECKS_PLANNED" ] || fail "$checks checks, the bench plans $CHECKS_PLANNED"
[ "$failures" -le "$checks" ] || fail "$failures failures in $checks checks"
lines=$(grep -c "^FAIL " "$LOG" || true)
[ "$lines" -eq "$failures" ] || fail "$lines FAIL lines, but RESULT failures $failures"

grep -v "^RESULT\|^END\|^FAIL \|^VCD" "$LOG" || true
if [ "$failures" -gt 0 ]; then
    echo "failed checks by name:"
    sed -n "s/^FAIL \([^ ]*\) at .*/\1/p" "$LOG" | sort | uniq -c
    grep "^FAIL " "$LOG" | head -n 10
    [ "$failures" -le 10 ] || echo "... $((failures - 10)) more in $LOG"
fi
echo "bench_checks = $checks"
echo "bench_failures = $failures"
