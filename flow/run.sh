#!/usr/bin/env bash
# the kit's openroad flow on the modulator, from rtl to the final layout and
# its klayout check, in the folder given; nothing is written into the flow's
# own tree
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish drc
