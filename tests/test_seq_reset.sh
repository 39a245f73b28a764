#!/bin/sh
# Icarus test of the wake-up sequencer (tests/cases/seq_tb.sv has the checks):
#   RTL, defaults (N_WAKE = 6, N_SETTLE = 4): power-down state, R17 over all 64 flip-flop states,
#     wake-up cycle counts with pd falling in either clock phase
#   RTL, N_WAKE = 3, N_SETTLE = 2: the same with other parameters (R17 bound 14 edges: the six-code
#     ring, not N_WAKE + N_SETTLE + 2, sets it away from the defaults)
#   synthesised netlist build/seq/amaquad_seq.v (kit cell models): power-down and wake-up
#   scripts/seq_spice.py: refuses a netlist pin that the kit's subcircuit lacks, a kit SPICE
#     pin order that differs from the kit's Verilog, and an assign (a 0 V source in the SPICE view);
#     the SPICE view holds no voltage source
# Exits non-zero on any failure, unknown output or missing tool. Run from the project root.
set -eu

fail() { echo "test_seq_reset: FAIL: $*" >&2; exit 1; }

for t in iverilog vvp yosys python3 make; do
    command -v "$t" >/dev/null 2>&1 || fail "$t not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
STD=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
KITV="$STD/verilog/sg13g2_stdcell.v $STD/verilog/sg13g2_udp.v"
for f in $KITV $STD/spice/sg13g2_stdcell.spice; do [ -f "$f" ] || fail "$f missing"; done

OUT=build/tests/seq
mkdir -p "$OUT"

run() {  # name, iverilog arguments...
    name=$1; shift
    iverilog -g2012 -o "$OUT/$name.vvp" "$@" >"$OUT/$name.compile.log" 2>&1 \
        || { cat "$OUT/$name.compile.log" >&2; fail "$name: iverilog failed"; }
    if ! vvp -n "$OUT/$name.vvp" >"$OUT/$name.log" 2>&1; then
        cat "$OUT/$name.log" >&2; fail "$name: simulation failed"
    fi
    grep -q "FAIL" "$OUT/$name.log" && { cat "$OUT/$name.log" >&2; fail "$name"; }
    grep -q "^PASS" "$OUT/$name.log" || { cat "$OUT/$name.log" >&2; fail "$name: no PASS line"; }
    grep -E "^(PASS|R17)" "$OUT/$name.log" | sed "s/^/$name: /"
}

run rtl tests/cases/seq_tb.sv rtl/amaquad_seq.sv $KITV
run rtl_3_2 -P seq_tb.N_WAKE=3 -P seq_tb.N_SETTLE=2 -P seq_tb.MAX_EDGES=14 tests/cases/seq_tb.sv rtl/amaquad_seq.sv $KITV

make -s -f mk/seq.mk seq >"$OUT/make.log" 2>&1 || { cat "$OUT/make.log" >&2; fail "make seq"; }
run netlist -DNETLIST tests/cases/seq_tb.sv build/seq/amaquad_seq.v $KITV

# the netlist check must refuse a wrong pin name and a kit pin order that differs from its Verilog
sed 's/\.A_N(/.A(/' build/seq/amaquad_seq.v >"$OUT/bad_pin.v"
if python3 scripts/seq_spice.py "$OUT/bad_pin.v" build/seq/amaquad_seq.yosys.spice \
        "$STD/spice/sg13g2_stdcell.spice" "$STD/verilog/sg13g2_stdcell.v" "$OUT/bad.spice" \
        >"$OUT/bad_pin.log" 2>&1; then
    fail "seq_spice.py accepted a wrong pin name"
fi
sed 's/^\.subckt sg13g2_inv_1 Y A VDD VSS/.subckt sg13g2_inv_1 A Y VDD VSS/' \
    "$STD/spice/sg13g2_stdcell.spice" >"$OUT/bad_kit.spice"
grep -q "^.subckt sg13g2_inv_1 A Y VDD VSS" "$OUT/bad_kit.spice" || fail "bad_kit.spice not made"
if python3 scripts/seq_spice.py build/seq/amaquad_seq.v build/seq/amaquad_seq.yosys.spice \
        "$OUT/bad_kit.spice" "$STD/verilog/sg13g2_stdcell.v" "$OUT/bad.spice" \
        >"$OUT/bad_kit.log" 2>&1; then
    fail "seq_spice.py accepted a swapped kit pin order"
fi
# and a port joined to another net by an assign (it would be a 0 V source in the SPICE view)
sed 's/^endmodule/  assign clk_en = bias_en;\nendmodule/' build/seq/amaquad_seq.v \
    | sed '/sg13g2_buf_1 u_clk_en (/,/);/d' >"$OUT/assign.v"
grep -q "^  assign clk_en = bias_en;" "$OUT/assign.v" || fail "assign.v not made"
grep -q "u_clk_en" "$OUT/assign.v" && fail "assign.v still holds u_clk_en"
if python3 scripts/seq_spice.py "$OUT/assign.v" build/seq/amaquad_seq.yosys.spice \
        "$STD/spice/sg13g2_stdcell.spice" "$STD/verilog/sg13g2_stdcell.v" "$OUT/bad.spice" \
        >"$OUT/assign.log" 2>&1; then
    fail "seq_spice.py accepted an assign between two nets"
fi
grep -q "would be a 0 V source" "$OUT/assign.log" \
    || { cat "$OUT/assign.log" >&2; fail "assign refused for another reason"; }
grep -q "^[Vv]" build/seq/amaquad_seq.spice && fail "build/seq/amaquad_seq.spice holds a voltage source"
echo "seq_spice: wrong pin name, swapped pin order and an assign refused"
echo "test_seq_reset: PASS"
