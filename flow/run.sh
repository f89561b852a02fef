#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
png=""
run_flow=1
out=""
for arg in "$@"; do
    case $arg in
        --png) png=1 ;;
        --no-flow) run_flow="" ;;
        -*) echo "run.sh: unknown option $arg" >&2; exit 2 ;;
        *) out=$arg ;;
    esac
done
out=${out:-$root/build/flow/run}
mkdir -p "$out"
out=$(cd "$out" && pwd)

: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
export NUM_CORES=${NUM_CORES:-2}
# yosys-abc hangs where TERM is unset and TMPDIR long
export TMPDIR=/tmp TERM=${TERM:-xterm}

if [ -n "$run_flow" ]; then
    # a fresh work folder each run
    rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log" "$out/time.txt"
    cd "$out"
    status=0
    /usr/bin/time -f "user %U sys %S wall %e" -o "$out/time.txt" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish \
        > "$out/flow.log" 2>&1 || status=$?
    cat "$out/time.txt"
    if [ "$status" -ne 0 ]; then
        echo "run.sh: the flow exited $status (see $out/flow.log)" >&2
        tail -n 20 "$out/flow.log" >&2
        exit "$status"
    fi
fi

if [ -n "$png" ]; then
    gds=$out/results/sky130hd/lecor_ctrl/base/6_final.gds
    [ -f "$gds" ] || { echo "run.sh: no layout $gds" >&2; exit 1; }
    klayout -zz -r "$root/flow/layout_png.py" -rd gds="$gds" \
        -rd lyp="$FLOW_HOME/platforms/sky130hd/sky130hd.lyp" -rd png="$root/doc/plots/layout_logic.png"
fi
