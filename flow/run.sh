#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
threads=${FLOW_THREADS:-2}
results=$work/results/sky130hd/hoist_logic/base
reports=$work/reports/sky130hd/hoist_logic/base

# ORFS
# Everything the flow writes stays under build/flow, never in $FLOW_HOME.
mkdir -p "$work"
orfs() {
  make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" HOIST_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$threads" "$@"
}

if [ $# -gt 0 ]; then
  orfs "$@"
  exit
fi

# A full run starts clean, because the stock Makefile does not see a change
# in config.mk or the SDC.
rm -rf "$work"/{results,logs,reports,objects}
orfs finish

# KIT DRC DECK
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
  -rd input="$results/6_final.gds" -rd top_cell=hoist_logic \
  -rd report="$reports/kit_drc.lyrdb" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
  >"$work/kit_drc.log" 2>&1 || { tail -20 "$work/kit_drc.log"; exit 1; }
test -s "$reports/kit_drc.lyrdb"
