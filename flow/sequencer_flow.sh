#!/usr/bin/env bash
# Stock ORFS flow on the power-up sequencer, with its routed figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/sequencer_flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export NUM_CORES=${NUM_CORES:-2}

# abc hangs in a long TMPDIR
export TMPDIR=/tmp

# flow
cd "$work"
rm -rf results logs reports objects figures
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
        WORK_HOME="$work" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "sequencer flow failed, see $work/flow.log" >&2
    exit 1
fi

# own reports on the routed design, one corner a session
results=$work/results/ihp-sg13g2/sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p figures
export FIGURES_ODB=$results/6_final.odb
export FIGURES_SDC=$results/6_final.sdc
export FIGURES_SPEF=$results/6_final.spef

for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FIGURES_CORNER=$corner FIGURES_LIBERTY=$liberty FIGURES_REPORT=$work/figures/timing_$corner.rpt \
        openroad -no_init -exit "$root/flow/sequencer/timing_report.tcl" > figures/timing_$corner.log 2>&1
done

FIGURES_REPORT=$work/figures/route_check.rpt FIGURES_DRC=$work/figures/route_drc.rpt \
    openroad -no_init -exit "$root/flow/sequencer/route_check.tcl" > figures/route_check.log 2>&1

python3 "$root/flow/flow_figures.py" \
    --slow figures/timing_slow.rpt --fast figures/timing_fast.rpt \
    --route figures/route_check.rpt --drc figures/route_drc.rpt
