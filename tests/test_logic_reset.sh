#!/bin/sh
# Tests of scripts/logic_reset.sh (the logic bench's reset_unknowns):
#   the RTL as it is: reset_unknowns = 0, reset_wrong_bits = 0
#   known answers on copies of the RTL with one reset line changed (deliberate test bugs, made here
#   in build/tests/logic and never in rtl/):
#     y not reset    ready x in all five copies, fast known (rst_int = 1): reset_unknowns = 5
#     rel not reset  rst_int and fast x in all five: reset_unknowns = 10
#     b reset to 1   bias_en and clk_en wrong in all five: reset_unknowns = 0, reset_wrong_bits = 10
#   no figure and a non-zero exit when vvp or iverilog is missing, when the run stops before its
#   END line, exits non-zero after it, or prints a garbled or missing RESULT line (a stand-in vvp)
# Exits non-zero on any failure. Run from the project root.
set -eu

fail() { echo "test_logic_reset: FAIL: $*" >&2; exit 1; }

OUT=build/tests/logic
rm -rf "$OUT"
mkdir -p "$OUT/bin"
RTL=rtl/amaquad_seq.sv

# expect NAME RTL UNKNOWNS WRONG
expect() {
    SIGNOFF_DIR=$OUT/$1 scripts/logic_reset.sh "$2" >"$OUT/$1.out" 2>&1 \
        || { cat "$OUT/$1.out" >&2; fail "$1: logic_reset.sh failed"; }
    grep -qx "reset_unknowns = $3" "$OUT/$1.out" \
        || { cat "$OUT/$1.out" >&2; fail "$1: expected reset_unknowns = $3"; }
    grep -qx "reset_wrong_bits = $4" "$OUT/$1.out" \
        || { cat "$OUT/$1.out" >&2; fail "$1: expected reset_wrong_bits = $4"; }
    echo "$1: reset_unknowns = $3, reset_wrong_bits = $4"
}

# mutant NAME SED-EXPRESSION: a copy of the RTL with one line changed, which must differ
mutant() {
    sed "$2" "$RTL" >"$OUT/$1.sv"
    if cmp -s "$RTL" "$OUT/$1.sv"; then fail "$1: the change did not apply"; fi
    echo "$OUT/$1.sv"
}

# refused NAME [ARGS]: the script must exit non-zero and print no figure
refused() {
    name=$1; shift
    if SIGNOFF_DIR=$OUT/$name "$@" >"$OUT/$name.out" 2>&1; then
        cat "$OUT/$name.out" >&2; fail "$name: exit 0"
    fi
    grep -q "^reset_unknowns\|^reset_wrong_bits" "$OUT/$name.out" \
        && { cat "$OUT/$name.out" >&2; fail "$name: printed a figure"; }
    echo "$name: refused ($(grep "FAIL" "$OUT/$name.out" | head -n 1))"
}

expect rtl "$RTL" 0 0
m=$(mutant y_no_reset 's/^            y   <= 1.b0;$/            \/\/ y not reset/')
expect y_no_reset "$m" 5 0
m=$(mutant rel_no_reset 's/^            rel <= 1.b0;$/            \/\/ rel not reset/')
expect rel_no_reset "$m" 10 0
m=$(mutant b_reset_1 's/^            b   <= 1.b0;$/            b   <= 1'"'"'b1;/')
expect b_reset_1 "$m" 0 10

# tools missing: Icarus is also in /usr/bin here, so the PATH is a folder of links to the
# utilities that the script uses, and to one of the two Icarus tools
for t in iverilog vvp; do
    d=$OUT/only_$t
    mkdir -p "$d"
    for u in cat grep mkdir rm sed tail "$t"; do
        p=$(command -v "$u") || fail "$u not found"
        ln -sf "$p" "$d/$u"
    done
done
refused no_vvp env PATH="$PWD/$OUT/only_iverilog" scripts/logic_reset.sh
refused no_iverilog env PATH="$PWD/$OUT/only_vvp" scripts/logic_reset.sh

# stand-in vvp: NAME, then the lines it prints, then its exit code
fake() {
    name=$1; code=$2; shift 2
    mkdir -p "$OUT/fake_$name"
    {
        echo "#!/bin/sh"
        for l in "$@"; do echo "echo '$l'"; done
        echo "exit $code"
    } >"$OUT/fake_$name/vvp"
    chmod +x "$OUT/fake_$name/vvp"
    refused "$name" env PATH="$PWD/$OUT/fake_$name:$PATH" scripts/logic_reset.sh
}
GOOD="RESULT instances 5|RESULT samples 17|RESULT unknown_before 25|RESULT wrong_after 0"
IFS='|'
# shellcheck disable=SC2086
set -- $GOOD
unset IFS
fake no_end 0 "$@" "RESULT unknown_after 0"
fake crash_after_end 1 "$@" "RESULT unknown_after 0" "END seq_reset_tb"
fake garbled 0 "$@" "RESULT unknown_after zero" "END seq_reset_tb"
fake missing 0 "$@" "END seq_reset_tb"
fake twice 0 "$@" "RESULT unknown_after 0" "RESULT unknown_after 0" "END seq_reset_tb"
fake known_start 0 "RESULT instances 5" "RESULT samples 17" "RESULT unknown_before 20" \
    "RESULT wrong_after 0" "RESULT unknown_after 0" "END seq_reset_tb"
echo "test_logic_reset: PASS"
