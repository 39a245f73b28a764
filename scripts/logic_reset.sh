#!/bin/sh
# Power-down reset test of the sequencer's RTL in Icarus (benches/seq_reset_tb.sv): pd = 1 from the
# unknown power-up state, with the clock running in either phase, stopped low, stopped high and
# unknown. Prints
#   reset_unknowns = N     output bits x or z after the power-down reset (5 outputs x 5 copies)
#   reset_wrong_bits = N   output bits known but not at their power-down value
# Exits non-zero, and prints neither figure, when iverilog or vvp is missing, a file is missing, the
# compile or the run fails, the run stops before its END line, a RESULT line is missing or garbled,
# or the run did not start from the unknown state.
# Usage: scripts/logic_reset.sh [RTL.sv]   (default rtl/amaquad_seq.sv), from the project root.
# Works in $SIGNOFF_DIR when signoff sets it, else in build/logic.
set -eu

fail() { echo "logic_reset: FAIL: $*" >&2; exit 1; }

RTL=${1:-rtl/amaquad_seq.sv}
TB=benches/seq_reset_tb.sv
for t in iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || fail "$t not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
STD=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
KITV="$STD/verilog/sg13g2_stdcell.v $STD/verilog/sg13g2_udp.v"
for f in "$RTL" "$TB" $KITV; do [ -f "$f" ] || fail "$f missing"; done

OUT=${SIGNOFF_DIR:-build/logic}
mkdir -p "$OUT"
LOG=$OUT/seq_reset.log
rm -f "$OUT/seq_reset.vvp" "$LOG"

iverilog -g2012 -o "$OUT/seq_reset.vvp" "$TB" "$RTL" $KITV >"$OUT/seq_reset.compile.log" 2>&1 \
    || { cat "$OUT/seq_reset.compile.log" >&2; fail "iverilog failed"; }
rc=0
vvp -n "$OUT/seq_reset.vvp" >"$LOG" 2>&1 || rc=$?
[ "$rc" -eq 0 ] || { cat "$LOG" >&2; fail "vvp exited with $rc"; }
[ "$(tail -n 1 "$LOG")" = "END seq_reset_tb" ] || { cat "$LOG" >&2; fail "the run did not reach its end"; }

# one RESULT line for each name, a whole number each
. scripts/result_value.sh
inst=$(value instances)
samples=$(value samples)
before=$(value unknown_before)
unknowns=$(value unknown_after)
wrong=$(value wrong_after)
[ "$inst" -eq 5 ] || fail "$inst copies of the sequencer, expected 5"
[ "$samples" -eq 17 ] || fail "$samples samples, expected 17"
[ "$before" -eq $((inst * 5)) ] \
    || fail "only $before of $((inst * 5)) output bits unknown before pd: not an unknown start"
[ "$unknowns" -le $((inst * 5)) ] && [ "$wrong" -le $((inst * 5)) ] || fail "counts out of range"

grep -v "^RESULT\|^END\|^VCD" "$LOG" || true
echo "reset_unknowns = $unknowns"
echo "reset_wrong_bits = $wrong"
