#!/bin/sh
# Synthesise the controller logic with the generic Yosys library
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"

# check the tool
if ! command -v yosys >/dev/null 2>&1; then
    echo "rtl_check: yosys not found" >&2
    exit 1
fi

# read and synthesise
echo "rtl_check: synthesising dq_ctrl from $root/rtl"
log=$out/synth.log
if ! yosys -q -l "$log" -p "read_slang $root/rtl/*.sv --top dq_ctrl; synth -top dq_ctrl; stat; tee -o $out/stat.txt stat" >/dev/null 2>&1; then
    echo "rtl_check: yosys failed, see $log" >&2
    tail -20 "$log" >&2
    exit 1
fi

# Every warning fails, except slang's summary line and ABC's note that a logic
# cone it was given holds no flip-flop, which it prints for any design.
warnings=$(grep -i 'warning' "$log" \
    | grep -v 'Build succeeded: 0 errors, 0 warnings' \
    | grep -v 'ABC: Warning: The network is combinational' || true)
if [ -n "$warnings" ]; then
    echo "$warnings" >&2
    echo "rtl_check: $(echo "$warnings" | wc -l) warnings" >&2
    exit 1
fi

cells=$(awk '/^ *[0-9]+ cells$/ { print $1; exit }' "$out/stat.txt")
case "$cells" in
    ''|*[!0-9]*)
        echo "rtl_check: no cell count in $out/stat.txt" >&2
        exit 1
        ;;
esac
echo "rtl_check: 0 warnings"
echo "cells = $cells"
