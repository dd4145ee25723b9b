#!/usr/bin/env bash
# the counter through OpenROAD-flow-scripts on sg13g2_stdcell, then its own timing at each corner
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
: "${FLOW_HOME:?names the flow folder of OpenROAD-flow-scripts}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sabcap_counter/base

# yosys-abc hangs with a long TMPDIR or without a terminal type
export TMPDIR=/tmp TERM=xterm

# flow
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 \
    > flow.log 2>&1 || { tail -40 flow.log >&2; exit 1; }

# timing, power and layout of the routed design
declare -A liberty=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
    [typ]=sg13g2_stdcell_typ_1p20V_25C.lib
)
export COUNTER_RESULTS=$results COUNTER_SDC=$root/flow/constraint.sdc
for corner in slow fast typ; do
    COUNTER_LIB=$platform/lib/${liberty[$corner]} COUNTER_OUT=$work/$corner \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$corner.log" 2>&1 \
        || { tail -20 "$corner.log" >&2; exit 1; }
done
COUNTER_OUT=$work/layout openroad -no_init -exit "$root/flow/layout.tcl" > layout.log 2>&1 \
    || { tail -20 layout.log >&2; exit 1; }

cd "$root"
python3 -m measure.flow "$work"
