#!/usr/bin/env bash
# haglane logic through OpenROAD-flow-scripts
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?give a work folder}")
cores=${2:-2}
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
      NUM_CORES="$cores")

echo "flow: synthesis to detailed routing in $work"
"${orfs[@]}" route

echo "flow: extracting the routed parasitics"
"${orfs[@]}" run RUN_SCRIPT="$here/extract.tcl" RUN_LOG_NAME_STEM=haglane_extract

for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  HAGLANE_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$here/timing.tcl" \
    RUN_LOG_NAME_STEM="haglane_timing_$corner"
done

echo "flow: layout picture"
QT_QPA_PLATFORM=offscreen "${orfs[@]}" run RUN_SCRIPT="$here/picture.tcl" RUN_LOG_NAME_STEM=haglane_picture
