#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER (outside the repository)" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
project=$(dirname "$here")
mkdir -p "$1"
run=$(cd "$1" && pwd)
case "$run/" in
    "$project"/*) echo "flow/run.sh: $run lies inside the repository" >&2; exit 2 ;;
esac

# tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad; do
    command -v $tool >/dev/null || { echo "flow/run.sh: $tool not found" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no flow at $FLOW_HOME" >&2; exit 1; }

# flow
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run/work" \
    PROJECT="$project" NUM_CORES="${FLOW_CORES:-2}" finish > "$run/flow.log" 2>&1 || {
    echo "flow/run.sh: the flow failed, see $run/flow.log" >&2
    exit 1
}

# slack at each corner
results=$run/work/results/sky130hd/pll_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    rm -f "$run/slack_$name.rpt"
    LIBERTY=$lib/sky130_fd_sc_hd__${corner#*:}.lib RESULTS=$results CORNER=$name REPORT=$run/slack_$name.rpt \
        openroad -no_init -no_splash -threads 1 -exit "$here/slack.tcl" > "$run/slack_$name.log" 2>&1 || {
        echo "flow/run.sh: timing at the $name corner failed, see $run/slack_$name.log" >&2
        exit 1
    }
done
