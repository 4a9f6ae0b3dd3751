#!/usr/bin/env bash
# Sequencer flow on sg13g2_stdcell
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Work in the bench's folder, else in build/flow
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=$(realpath -m "${work:-$root/build/flow}")
results=$work/results/ihp-sg13g2/sequencer/base
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
start=$(date +%s)

# Run synthesis to the final layout on one thread
echo "flow: ORFS from synthesis to finish in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: layout done in $(( $(date +%s) - start )) s"

# Check the routing of the final layout
echo "flow: routing check"
if ! FLOW_ODB=$results/6_final.odb openroad -no_init -no_splash -exit -threads 1 \
    "$root/flow/routes.tcl" > "$work/routes.log" 2>&1; then
  echo "flow: the routing check failed, see $work/routes.log" >&2
  exit 1
fi

# Time each corner alone. The extraction rules are nominal, so the slow corner reads the
# capacitance 12 % high and the fast corner 12 % low.
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
  esac
  echo "flow: timing at $corner"
  sed "0,/^\*C_UNIT 1 PF\$/s//*C_UNIT $scale PF/" "$results/6_final.spef" > "$work/$corner.spef"
  if ! grep -q "^\*C_UNIT $scale PF\$" "$work/$corner.spef"; then
    echo "flow: $results/6_final.spef has no capacitance unit of 1 pF" >&2
    exit 1
  fi
  if ! FLOW_LIBERTY=$liberty FLOW_NETLIST=$results/6_final.v FLOW_SDC=$root/flow/constraint.sdc \
      FLOW_SPEF=$work/$corner.spef sta -no_init -no_splash -exit -threads 1 \
      "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    echo "flow: timing at $corner failed, see $work/sta_$corner.log" >&2
    exit 1
  fi
done

# Figures from the reports
python3 "$root/flow/figures.py" "$work"
echo "flow: finished in $(( $(date +%s) - start )) s"

# Report this script's CPU time with its children's for the CI summary (scripts/cpu_report.py)
read -r -a stat < /proc/$$/stat
echo "cpu ticks (user system):"
echo "$(( stat[13] + stat[15] )) $(( stat[14] + stat[16] ))"
