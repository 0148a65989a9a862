#!/bin/bash
# dashcolumn_logic from RTL to routed GDS on sky130_fd_sc_hd, in the work folder given
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 WORK_FOLDER [FLOW_VARIABLE=value ...]" >&2
    exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
case "$work/" in
    "$(cd "$FLOW_HOME" && pwd)"/*)
        echo "$0: the work folder must lie outside \$FLOW_HOME" >&2
        exit 2 ;;
esac

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$work" NUM_CORES=2 "$@")

"${flow[@]}" finish
"${flow[@]}" run RUN_SCRIPT="$flow_dir/final.tcl" RUN_LOG_NAME_STEM=final > /dev/null
cat "$work/reports/sky130hd/dashcolumn_logic/base/final_timing.rpt"
