# value NAME: the whole number of the one line "RESULT NAME N" in $LOG; fail (the caller's) when the
# line is missing, repeated or not a whole number. Sourced by scripts/logic_reset.sh and
# scripts/logic_bench.sh, which define fail and LOG.
value() {
    n=$(grep -c "^RESULT $1 " "$LOG" || true)
    [ "$n" -eq 1 ] || fail "RESULT $1: $n lines in $LOG, expected 1"
    v=$(sed -n "s/^RESULT $1 \([0-9][0-9]*\)\$/\1/p" "$LOG")
    [ -n "$v" ] || fail "RESULT $1: not a whole number: $(grep "^RESULT $1 " "$LOG")"
    echo "$v"
}
