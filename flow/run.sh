#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh   stock OpenROAD flow and corner timing of the logic
#------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${FLOW_WORK:-$root/build/flow}
config=$root/flow/config.mk

test -n "${FLOW_HOME:-}" || { echo "run.sh: FLOW_HOME is not set" >&2; exit 1; }
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no stock flow in $FLOW_HOME" >&2; exit 1; }

# yosys-abc keeps its scratch files below TMPDIR
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work")

# Flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
"${flow[@]}"

# Timing at each corner, one Liberty loaded at a time
results=$work/results/sky130hd/mdll_logic/base
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
    test -f "$liberty" || { echo "run.sh: no Liberty for the $corner corner ($liberty)" >&2; exit 1; }
    MDLL_LIBERTY=$liberty MDLL_RESULTS=$results MDLL_SDC_FILE=$root/flow/constraint.sdc \
    MDLL_REPORTS=$work/sta/$corner \
        openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
        { tail -20 "$work/sta_$corner.log" >&2; exit 1; }
done
