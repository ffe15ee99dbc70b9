#!/usr/bin/env bash
# the kit's openroad flow on the modulator, from rtl to the final layout and
# its klayout check, in the folder given; nothing is written into the flow's
# own tree
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
gds="$work/results/ihp-sg13g2/mash111/base/6_final.gds"
drc="$work/reports/ihp-sg13g2/mash111/base/6_drc.lyrdb"
mkdir -p "$work"
cd "$work"

# the platform sets FILL_CONFIG outright, so only the command line overrides it
orfs() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" \
        FILL_CONFIG="$flow/fill.json" \
        "$@"
}

orfs finish

# activ, gatpoly and the metal left between the flow's fill
klayout -zz -r "$flow/fill.py" -rd output="${gds%.gds}_filled.gds" "$gds"
mv "${gds%.gds}_filled.gds" "$gds"

# the merged layout is remade on every call, which would undo the fill, so
# the filled one is taken as it is and the check is made afresh
rm -f "$drc"
orfs -o "$gds" drc
