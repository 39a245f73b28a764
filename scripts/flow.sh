#!/bin/sh
# The kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on the wake-up sequencer:
# flow/config.mk (RTL, CORNERS = slow fast, CTS cluster size 8, NUM_CORES = 2) and
# flow/constraint.sdc (8 MHz clock, 5% derate), from a clean build/flow, through detailed routing and
# the final report (the flow's `make lvs` is not run). Then the routed design's figures:
#   route_violations = N     detailed-route DRC violations + antenna-violating nets, routed design
#   setup_slack_slow_ns = X  hold_slack_slow_ns = X   OpenSTA, slow Liberty (1.08 V 125 C) alone
#   setup_slack_fast_ns = X  hold_slack_fast_ns = X   OpenSTA, fast Liberty (1.32 V -40 C) alone
# each with the routed netlist (6_final.v), its SPEF (6_final.spef) and flow/constraint.sdc.
# Exits non-zero, and prints no figure, when a tool is missing, the flow fails or times out, a report
# is missing or unread, the routed design lacks the six flip-flops or the clock gate, or the derate
# did not act. Run from the project root; keeps the timing logs in $SIGNOFF_DIR when signoff sets it.
# FLOW_WORK (default build/flow) names another work folder.
set -eu

fail() { echo "flow: FAIL: $*" >&2; exit 1; }

ROOT=$(pwd)
[ -f "$ROOT/flow/config.mk" ] && [ -f "$ROOT/flow/constraint.sdc" ] && [ -f "$ROOT/flow/sta_corner.tcl" ] \
    || fail "run from the project root (flow/config.mk, constraint.sdc, sta_corner.tcl)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME is not the ORFS flow folder"
for t in make yosys openroad sta klayout python3; do
    command -v "$t" >/dev/null 2>&1 || fail "$t not found"
done
PLAT=$FLOW_HOME/platforms/ihp-sg13g2
SLOW_LIB=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
for f in "$SLOW_LIB" "$FAST_LIB"; do [ -f "$f" ] || fail "$f missing"; done

WORK=${FLOW_WORK:-$ROOT/build/flow}   # emptied first; FLOW_WORK only for tests/test_flow_figures.sh
rm -rf "$WORK"
mkdir -p "$WORK"
SDC=$ROOT/flow/constraint.sdc
grep -q "^set_timing_derate -early 0.95$" "$SDC" && grep -q "^set_timing_derate -late 1.05$" "$SDC" \
    || fail "$SDC lacks the 5% derate"

start=$(date +%s)
rc=0
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" >"$WORK/flow.log" 2>&1) || rc=$?
[ "$rc" -eq 0 ] || { tail -n 30 "$WORK/flow.log" >&2; fail "the flow exited with $rc (log: $WORK/flow.log)"; }
echo "flow: ORFS finished in $(( $(date +%s) - start )) s (log: $WORK/flow.log)"

RES=$WORK/results/ihp-sg13g2/amaquad_seq/base
REP=$WORK/reports/ihp-sg13g2/amaquad_seq/base
LOGS=$WORK/logs/ihp-sg13g2/amaquad_seq/base
for f in "$RES/6_final.odb" "$RES/6_final.v" "$RES/6_final.spef" "$RES/6_final.sdc" \
         "$RES/6_final.gds" "$REP/5_route_drc.rpt" "$REP/drt_antennas.log" "$REP/6_finish.rpt" \
         "$LOGS/5_2_route.json" "$LOGS/6_report.json"; do
    [ -f "$f" ] || fail "report missing: $f"
done
grep -q "^set_timing_derate -early 0.9500$" "$RES/6_final.sdc" \
    && grep -q "^set_timing_derate -late 1.0500$" "$RES/6_final.sdc" \
    || fail "the flow's final SDC lacks the derate"

# the routed netlist holds the sequencer: six flip-flops, the clock gate, the ready and fast cells
for c in "sg13g2_dfrbpq_1 6" "sg13g2_lgcp_1 1"; do
    set -- $c
    n=$(grep -c "^ *$1 " "$RES/6_final.v" || true)
    [ "$n" -eq "$2" ] || fail "6_final.v holds $n $1, expected $2"
done

# routing: the detailed router's DRC report (one 'violation type' a violation) and its metrics agree
route=$(python3 - "$REP/5_route_drc.rpt" "$LOGS/5_2_route.json" <<'EOF'
import json, sys
rpt, metrics = sys.argv[1:]
drc = sum(1 for line in open(rpt) if line.lstrip().lower().startswith("violation type"))
m = json.load(open(metrics))
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    if not isinstance(m.get(key), int):
        sys.exit("flow: FAIL: %s: no integer %s" % (metrics, key))
if m["detailedroute__route__drc_errors"] != drc:
    sys.exit("flow: FAIL: %d violations in %s, %d in %s"
             % (drc, rpt, m["detailedroute__route__drc_errors"], metrics))
print(drc, m["detailedroute__antenna__violating__nets"])
EOF
) || fail "routing reports unread"
set -- $route
drc=$1
antenna=$2

OUT=${SIGNOFF_DIR:-$WORK}
mkdir -p "$OUT"
# one Liberty corner a session; prints RESULT lines, last END sta_corner
sta_corner() {  # corner lib
    log=$OUT/sta_$1.log
    rc=0
    FLOW_LIB=$2 FLOW_NETLIST=$RES/6_final.v FLOW_SPEF=$RES/6_final.spef FLOW_SDC=$SDC \
        sta -no_init -exit "$ROOT/flow/sta_corner.tcl" >"$log" 2>&1 || rc=$?
    [ "$rc" -eq 0 ] || { tail -n 20 "$log" >&2; fail "$1: OpenSTA exited with $rc"; }
    [ "$(tail -n 1 "$log")" = "END sta_corner" ] || { tail -n 20 "$log" >&2; fail "$1: OpenSTA stopped early"; }
    grep -q "^Found 0 unannotated drivers" "$log" || fail "$1: nets without parasitics ($log)"
    python3 - "$1" "$log" <<'EOF'
import re, sys
corner, log = sys.argv[1:]
res = {}
for line in open(log):
    m = re.match(r"RESULT (\w+) (\S+)$", line.strip())
    if m:
        if m.group(1) in res:
            sys.exit("flow: FAIL: %s: RESULT %s twice" % (corner, m.group(1)))
        res[m.group(1)] = m.group(2)
def num(key, kind=float):
    try:
        v = kind(res[key])
    except (KeyError, ValueError):
        sys.exit("flow: FAIL: %s: RESULT %s missing or garbled in %s" % (corner, key, log))
    if kind is float and not abs(v) < 1e6:
        sys.exit("flow: FAIL: %s: %s = %s: nothing timed" % (corner, key, v))
    return v
if num("registers", int) != 6 or num("clock_gates", int) != 1:
    sys.exit("flow: FAIL: %s: %s registers, %s clock gates timed" % (corner, res["registers"],
             res["clock_gates"]))
if num("max_paths", int) < 7 or num("min_paths", int) < 7:
    sys.exit("flow: FAIL: %s: fewer than 7 timed endpoints" % corner)
for kind in ("setup", "hold"):
    if not num(kind + "_slack") < num(kind + "_slack_no_derate"):
        sys.exit("flow: FAIL: %s: the derate did not lower the %s slack" % (corner, kind))
print("%s %s" % (res["setup_slack"], res["hold_slack"]))
EOF
}
slow=$(sta_corner slow "$SLOW_LIB") || exit 1
fast=$(sta_corner fast "$FAST_LIB") || exit 1
set -- $slow $fast

echo "flow: detailed-route DRC violations $drc, antenna-violating nets $antenna"
echo "route_violations = $((drc + antenna))"
echo "setup_slack_slow_ns = $1"
echo "hold_slack_slow_ns = $2"
echo "setup_slack_fast_ns = $3"
echo "hold_slack_fast_ns = $4"
