#!/usr/bin/env bash
# Logic block flow on ASAP7
set -euo pipefail

usage() {
    echo "usage: flow/run.sh BLOCK [--synth-only] [--work DIR] [--threads N] [--paths N]" >&2
    echo "  BLOCK is a folder under flow/ with config.mk and BLOCK.sdc (lane_rx, dq_ctrl)" >&2
    exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
block=""
synth_only=0
work=""
threads=4
paths=5
while [ $# -gt 0 ]; do
    case "$1" in
        --synth-only) synth_only=1 ;;
        --work) work=${2:?}; shift ;;
        --threads) threads=${2:?}; shift ;;
        --paths) paths=${2:?}; shift ;;
        -h|--help) usage ;;
        -*) echo "run: unknown option $1" >&2; usage ;;
        *) [ -z "$block" ] || usage; block=$1 ;;
    esac
    shift
done
[ -n "$block" ] || usage

config=$root/flow/$block/config.mk
sdc=$root/flow/$block/$block.sdc
if [ ! -f "$config" ] || [ ! -f "$sdc" ]; then
    echo "run: no flow/$block/config.mk or flow/$block/$block.sdc" >&2
    exit 1
fi
work=${work:-$root/build/flow/$block}
mkdir -p "$work"
work=$(cd "$work" && pwd)

say() {
    echo "run: $block: $*" >&2
}

# check the tools
for tool in yosys openroad sta make; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        say "$tool not found"
        exit 1
    fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    say "FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
fi

results=$work/results/asap7/$block/base
reports=$work/reports/asap7/$block/base
logs=$work/logs/asap7/$block/base
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$threads"
      OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)")

# Print one ORFS variable as the flow sees it
orfs_var() {
    (cd "$work" && "${orfs[@]}" "print-$1") | sed -n "s/^$1: //p"
}

cpu_total=0
wall_total=0

# Run one stage and add its CPU and wall time
stage() {
    local name=$1
    shift
    local times=$work/time_$name.txt
    say "$name started $(date -u '+%Y-%m-%d %H:%M:%S') UTC"
    if ! /usr/bin/time -f "%e %U %S" -o "$times" "$@"; then
        say "$name FAILED; see $work/$name.log and $logs"
        exit 1
    fi
    read -r wall user system < <(tail -1 "$times")
    cpu_total=$(awk -v a="$cpu_total" -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", a + u + s }')
    wall_total=$(awk -v a="$wall_total" -v w="$wall" 'BEGIN { printf "%.1f", a + w }')
    say "$name done in $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }') CPU-s"
}

# Start from an empty run folder
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects" "$work"/time_*.txt "$work"/*.log
say "sources $root/rtl, run folder $work, $threads threads"

# Record which sources the run reads
if git -C "$root" rev-parse --verify -q HEAD >/dev/null 2>&1; then
    commit=$(git -C "$root" rev-parse --short HEAD)
    changed=$(git -C "$root" status --porcelain --untracked-files=all -- rtl flow | wc -l)
    say "commit $commit; $changed files of rtl/ and flow/ differ from it or are not in it"
else
    say "$root is not a git work tree; the sources carry no commit"
fi

# Synthesis
stage synth sh -c 'cd "$1" && shift && "$@" synth > "$0" 2>&1' "$work/synth.log" "$work" "${orfs[@]}"
netlist=$results/1_2_yosys.v
if [ ! -s "$netlist" ]; then
    say "synthesis wrote no $netlist"
    exit 1
fi

# Time the netlist at the slow corner with ideal clocks
slow_libs=$(orfs_var SLOW_LIB_FILES)
fast_libs=$(orfs_var FAST_LIB_FILES)
if [ -z "$slow_libs" ] || [ -z "$fast_libs" ]; then
    say "the flow gives no SLOW_LIB_FILES or FAST_LIB_FILES"
    exit 1
fi
export FLOW_BLOCK=$block FLOW_NETLIST=$netlist FLOW_SDC=$sdc FLOW_PATHS=$paths
export FLOW_LIBS=$slow_libs FLOW_REPORT=$reports/synth_timing.rpt
stage synth_timing sh -c 'sta -no_init -no_splash -exit "$1" > "$0" 2>&1' "$work/synth_timing.log" \
    "$root/flow/synth_timing.tcl"
cat "$reports/synth_timing.rpt"
if [ "$synth_only" = 1 ]; then
    say "stopped after synthesis: $wall_total s wall, $cpu_total CPU-s"
    exit 0
fi

# Floorplan to routed, filled and extracted layout
stage layout sh -c 'cd "$1" && shift && "$@" finish > "$0" 2>&1' "$work/layout.log" "$work" "${orfs[@]}"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        say "the flow wrote no $results/$file"
        exit 1
    fi
done

# Check routing, antennas and cells of the final database
export FLOW_ODB=$results/6_final.odb FLOW_REPORT=$reports/layout_check.rpt
stage layout_check sh -c 'openroad -no_init -no_splash -threads "$2" -exit "$1" > "$0" 2>&1' \
    "$work/layout_check.log" "$root/flow/layout_check.tcl" "$threads"

# Time the routed block one Liberty corner at a time
export FLOW_NETLIST=$results/6_final.v FLOW_SPEF=$results/6_final.spef
for corner in slow fast; do
    libs=$slow_libs
    [ "$corner" = fast ] && libs=$fast_libs
    export FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_REPORT=$reports/final_timing_$corner.rpt
    stage "final_timing_$corner" sh -c 'sta -no_init -no_splash -exit "$1" > "$0" 2>&1' \
        "$work/final_timing_$corner.log" "$root/flow/final_timing.tcl"
done

say "routed: $results/6_final.gds"
say "reports: $reports/5_route_drc.rpt, layout_check.rpt, final_timing_slow.rpt, final_timing_fast.rpt"
say "whole flow: $wall_total s wall, $cpu_total CPU-s"
echo "wall_s = $wall_total"
echo "cpu_s = $cpu_total"
