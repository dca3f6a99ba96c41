#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run_flow.sh WORK_FOLDER" >&2
    exit 2
fi

if [ -z "${FLOW_HOME:-}" ]; then
    echo "run_flow: FLOW_HOME is not set; point it at the OpenROAD-flow-scripts 'flow' folder" >&2
    exit 1
fi
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "run_flow: FLOW_HOME=$FLOW_HOME holds no flow Makefile with the ihp-sg13g2 platform" >&2
    exit 1
fi
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "run_flow: $tool is not on PATH" >&2; exit 1; }
done

source_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work="$(realpath -m "$1")"
flow_home="$(realpath "$FLOW_HOME")"
case "$work/" in
    "$flow_home"/*) echo "run_flow: the work folder must lie outside FLOW_HOME" >&2; exit 1 ;;
esac
mkdir -p "$work"

# each run starts empty, because the flow's make rules do not depend on config.mk or the SDC
design_path="ihp-sg13g2/silgam_trim/base"
for part in logs objects reports results; do
    rm -rf "${work:?}/$part/$design_path"
done

# up to the timing report on the routed and extracted layout. No GDS is streamed, and
# 'make lvs' is left out because it fails as installed.
cd "$work"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$source_dir/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$work/logs/$design_path/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed; see $work/flow.log" >&2
    exit 1
fi

python3 "$source_dir/flow_report.py" "$work"
