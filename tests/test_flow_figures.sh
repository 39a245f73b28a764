#!/bin/sh
# Tests of the figures that scripts/flow.sh reads from the flow's reports, with stand-in `make`
# (writes the report files that ORFS would, from a case folder) and `sta` (prints the RESULT lines of
# flow/sta_corner.tcl), so the flow itself is not run here:
#   known answers: 2 DRC violations + 1 antenna net = route_violations 3; unequal slacks at the two
#     corners, one negative, come out at their own names with their signs
#   refused (exit non-zero, no figure): the flow's make fails; 6_final.spef missing; the DRC report
#     and the router's metrics disagree; a metric missing; a routed netlist with 5 flip-flops; OpenSTA
#     stops before END; a RESULT line garbled; the derate did not lower a slack; nothing timed
# Each case works in its own FLOW_WORK under build/tests/flow. Run from the project root.
set -eu

fail() { echo "test_flow_figures: FAIL: $*" >&2; exit 1; }

T=$PWD/build/tests/flow
rm -rf "$T"
mkdir -p "$T/bin"

# stand-in make: copies the case's report tree into WORK_HOME, or exits with the case's code
cat >"$T/bin/make" <<'EOF'
#!/bin/sh
for a in "$@"; do case $a in WORK_HOME=*) work=${a#WORK_HOME=} ;; esac; done
[ -f "$FAKE_CASE/make_rc" ] && exit "$(cat "$FAKE_CASE/make_rc")"
cp -r "$FAKE_CASE/tree/." "$work/"
EOF
# stand-in sta: prints the case's sta_slow or sta_fast
cat >"$T/bin/sta" <<'EOF'
#!/bin/sh
case $FLOW_LIB in *slow*) c=slow ;; *fast*) c=fast ;; *) exit 3 ;; esac
cat "$FAKE_CASE/sta_$c"
EOF
chmod +x "$T/bin/make" "$T/bin/sta"

# newcase NAME: a whole, passing report tree (2 DRC violations, 1 antenna net)
newcase() {
    c=$T/$1
    r=$c/tree/results/ihp-sg13g2/amaquad_seq/base
    p=$c/tree/reports/ihp-sg13g2/amaquad_seq/base
    l=$c/tree/logs/ihp-sg13g2/amaquad_seq/base
    mkdir -p "$r" "$p" "$l"
    for f in 6_final.odb 6_final.spef 6_final.gds; do echo x >"$r/$f"; done
    printf 'set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n' >"$r/6_final.sdc"
    {
        echo "module amaquad_seq (clk);"
        for i in 0 1 2 3 4 5; do echo "  sg13g2_dfrbpq_1 f$i (.CLK(g));"; done
        echo "  sg13g2_lgcp_1 u_icg (.CLK(clk));"
        echo "endmodule"
    } >"$r/6_final.v"
    printf 'violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n' >"$p/5_route_drc.rpt"
    printf 'violation type: Metal2.MinStep\n\tsrcs: net3\n\tbbox = ( 3, 3 ) - ( 4, 4 ) on Layer Metal2\n' >>"$p/5_route_drc.rpt"
    : >"$p/drt_antennas.log"
    echo "worst slack max 1" >"$p/6_finish.rpt"
    printf '{\n "detailedroute__route__drc_errors": 2,\n "detailedroute__antenna__violating__nets": 1\n}\n' >"$l/5_2_route.json"
    echo "{}" >"$l/6_report.json"
    sta_out "$c/sta_slow" 10.5 -0.2 10.9 -0.1
    sta_out "$c/sta_fast" 12.25 0.3 12.5 0.35
}
sta_out() {  # file setup hold setup_no_derate hold_no_derate
    printf 'Found 0 unannotated drivers.\nRESULT registers 6\nRESULT clock_gates 1\n' >"$1"
    printf 'RESULT max_paths 7\nRESULT min_paths 7\nRESULT setup_slack %s\nRESULT hold_slack %s\n' "$2" "$3" >>"$1"
    printf 'RESULT setup_slack_no_derate %s\nRESULT hold_slack_no_derate %s\nEND sta_corner\n' "$4" "$5" >>"$1"
}
run() {  # NAME: runs scripts/flow.sh on the case, output in NAME.out
    FAKE_CASE=$T/$1 FLOW_WORK=$T/$1/work SIGNOFF_DIR=$T/$1/out PATH="$T/bin:$PATH" \
        sh scripts/flow.sh >"$T/$1.out" 2>&1
}
refused() {  # NAME
    if run "$1"; then cat "$T/$1.out" >&2; fail "$1: exit 0"; fi
    grep -qE "^[a-z_]+ = " "$T/$1.out" && { cat "$T/$1.out" >&2; fail "$1: printed a figure"; }
    echo "$1: refused ($(grep "FAIL" "$T/$1.out" | head -n 1))"
}

newcase good
run good || { cat "$T/good.out" >&2; fail "good: flow.sh failed"; }
for want in "route_violations = 3" "setup_slack_slow_ns = 10.5" "hold_slack_slow_ns = -0.2" \
            "setup_slack_fast_ns = 12.25" "hold_slack_fast_ns = 0.3"; do
    grep -qx "$want" "$T/good.out" || { cat "$T/good.out" >&2; fail "good: no line '$want'"; }
done
echo "good: route_violations = 3, slow 10.5 / -0.2, fast 12.25 / 0.3"

newcase make_fails; echo 2 >"$T/make_fails/make_rc"; refused make_fails
newcase no_spef; rm "$T/no_spef/tree/results/ihp-sg13g2/amaquad_seq/base/6_final.spef"; refused no_spef
newcase drc_disagree
sed -i 's/"detailedroute__route__drc_errors": 2/"detailedroute__route__drc_errors": 0/' \
    "$T/drc_disagree/tree/logs/ihp-sg13g2/amaquad_seq/base/5_2_route.json"
refused drc_disagree
newcase no_metric
sed -i '/antenna__violating__nets/d; s/2,$/2/' "$T/no_metric/tree/logs/ihp-sg13g2/amaquad_seq/base/5_2_route.json"
refused no_metric
newcase five_flops
sed -i '/ f5 /d' "$T/five_flops/tree/results/ihp-sg13g2/amaquad_seq/base/6_final.v"
refused five_flops
newcase sta_stops; sed -i '/^END/d' "$T/sta_stops/sta_fast"; refused sta_stops
newcase sta_garbled; sed -i 's/^RESULT hold_slack -0.2$/RESULT hold_slack n\/a/' "$T/sta_garbled/sta_slow"
grep -q "hold_slack n/a" "$T/sta_garbled/sta_slow" || fail "sta_garbled not made"
refused sta_garbled
newcase no_derate; sta_out "$T/no_derate/sta_fast" 12.5 0.35 12.5 0.35; refused no_derate
newcase untimed; sta_out "$T/untimed/sta_slow" 1e+30 1e+30 1e+30 1e+30; refused untimed
echo "test_flow_figures: PASS"
