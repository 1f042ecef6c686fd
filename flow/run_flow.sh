#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  stock ORFS run of trim_sar and its checks
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/sky130hd/trim_sar/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- flow ---------------------------------------------------------------------

# The stock flow runs from a fresh work folder, so a stale result never stands
# in for a failed step. Yosys's abc hangs with a long TMPDIR or a dumb
# terminal.
rm -rf "$work"
mkdir -p "$work"
if ! TMPDIR=/tmp TERM=xterm INTWAKE_ROOT=$root \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run_flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# ---- checks on the routed design ----------------------------------------------

cat > "$work/checks.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[\$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] > 1 && [\$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets [set unrouted]"
puts "antenna_violations [check_antennas]"

foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner \$corner]
  set hold  [sta::worst_slack -min -corner \$corner]
  puts "slack \$corner [expr {min(\$setup, \$hold)}] setup \$setup hold \$hold"
}
EOF

openroad -no_init -exit "$work/checks.tcl" > "$work/checks.log" 2>&1 || {
  cat "$work/checks.log" >&2
  echo "run_flow: the checks on the routed design failed" >&2
  exit 1
}

# ---- figures ------------------------------------------------------------------

drc_report=$work/reports/sky130hd/trim_sar/base/5_route_drc.rpt
if [[ ! -f $drc_report ]]; then
  echo "run_flow: no routing DRC report at $drc_report" >&2
  exit 1
fi
route_drc=$(grep -c "violation type" "$drc_report" || true)
unrouted=$(awk '/^unrouted_nets /{print $2}' "$work/checks.log")
antenna=$(awk '/^antenna_violations /{print $2}' "$work/checks.log")
slow=$(awk '/^slack slow /{print $3}' "$work/checks.log")
fast=$(awk '/^slack fast /{print $3}' "$work/checks.log")

for value in "$route_drc" "$unrouted" "$antenna" "$slow" "$fast"; do
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
    cat "$work/checks.log" >&2
    echo "run_flow: a figure is missing from the checks" >&2
    exit 1
  fi
done

echo "violations = $((route_drc + unrouted + antenna))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
