#!/usr/bin/env bash
# aitpass_seq through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) in
# build/seq_flow (or $SIGNOFF_DIR), then OpenSTA on the routed design at the
# slow and the fast corner with the SDC's 5% derate. Prints
#   violations = N         routing DRC, antenna, placement, slew, cap, fanout
#                          and check_setup findings
#   slack_slow_ns = S      worst of setup and hold, slow corner
#   slack_fast_ns = S      worst of setup and hold, fast corner
# Exits non-zero when a tool is missing, a step fails or a report is unparsed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
for t in openroad yosys make; do
  command -v $t >/dev/null || { echo "seq_flow: $t is not installed"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "seq_flow: no ORFS flow at $FLOW_HOME"; exit 1; }
work=${SIGNOFF_DIR:-$root/build}/seq_flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

plat=$FLOW_HOME/platforms/ihp-sg13g2
export SEQ_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seq/config.mk" \
  FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" finish > flow.log 2>&1 || {
  tail -30 flow.log; echo "seq_flow: the flow failed (see $work/flow.log)"; exit 1; }

res=$work/results/ihp-sg13g2/aitpass_seq/base
rep=$work/reports/ihp-sg13g2/aitpass_seq/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$rep/5_route_drc.rpt"; do
  [ -f "$f" ] || { echo "seq_flow: the flow left no $f"; exit 1; }
done

# routing DRC: each violation in the detailed router's report starts a block
# with "violation type:"
drc=$(grep -c "violation type" "$rep/5_route_drc.rpt" || true)

export RESULTS=$res REPORTS=$rep SDC=$root/flow/seq/aitpass_seq.sdc
fig() {  # the last "KEY NAME VALUE" line's value, or fail
  local v
  v=$(awk -v k="$1" -v n="$2" '$1 == k && $(NF-1) == n {x = $NF} END {print x}' "$3")
  [[ "$v" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "seq_flow: no $1 $2 in $3" >&2; exit 1; }
  echo "$v"
}
LIB=$plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib openroad -no_init -exit "$root/flow/seq/checks.tcl" > checks.log 2>&1 || {
  cat checks.log; echo "seq_flow: the checks failed"; exit 1; }
ant=$(fig checks antenna_nets checks.log)
plc=$(fig checks placement checks.log)
setup_findings=$(grep -c -i "^warning\|unconstrained\|no clock\|loop" checks.log || true)

viol=$((drc + ant + plc + setup_findings))
slack=()
for c in slow fast; do
  case $c in
    slow) lib=$plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$c LIB=$lib openroad -no_init -exit "$root/flow/seq/sta.tcl" > sta_$c.log 2>&1 || {
    cat sta_$c.log; echo "seq_flow: OpenSTA failed at $c"; exit 1; }
  s=$(fig sta setup_slack_ns sta_$c.log)
  h=$(fig sta hold_slack_ns sta_$c.log)
  fig sta done sta_$c.log > /dev/null
  e=$(grep -c "VIOLATED" "$rep/sta_${c}_electrical.rpt" || true)
  viol=$((viol + e))
  echo "$c: setup slack $s ns, hold slack $h ns, slew, cap and fanout violations $e"
  slack+=("$(awk -v a="$s" -v b="$h" 'BEGIN {print (a < b) ? a : b}')")
done
echo "routing DRC $drc, antenna nets $ant, placement $plc, check_setup findings $setup_findings"
echo "violations = $viol"
echo "slack_slow_ns = ${slack[0]}"
echo "slack_fast_ns = ${slack[1]}"
