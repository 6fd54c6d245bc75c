#!/bin/bash
# The stock ORFS flow on sar_cal, then OpenSTA on its routed result at each corner.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
results=$work/results/ihp-sg13g2/sar_cal/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"

# flow
# The project's PYTHON_EXE is the one with KLayout's module, so ORFS gets its own default python3.
if ! env -u PYTHON_EXE make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi

# slack at each corner
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit -threads "${NUM_CORES:-2}" flow/slack.tcl > "$work/slack_$corner.rpt" 2>&1; then
    tail -n 30 "$work/slack_$corner.rpt" >&2
    echo "flow: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 flow/figures.py "$work"
