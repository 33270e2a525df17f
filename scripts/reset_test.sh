#!/bin/sh
# Reset test of the controller logic in Icarus
#
# Prints one line, reset_x = N, on stdout and fails unless N is 0. With
# --planted it runs the test on a copy of rtl/ with the deliberate test bug of
# tests/faults/lane_count_reset.patch applied, and fails unless that copy shows
# unknown bits.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"
src=$root/rtl
fault=$root/tests/faults/lane_count_reset.patch

# check the tools
for tool in iverilog vvp patch; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "reset_test: $tool not found" >&2
        exit 1
    fi
done

# apply the planted fault to a copy
if [ "${1:-}" = "--planted" ]; then
    copy=$out/planted
    rm -rf "$copy"
    mkdir -p "$copy"
    cp -r "$root/rtl" "$copy/rtl"
    if ! patch -s -p1 -d "$copy" < "$fault" >&2; then
        echo "reset_test: $fault did not apply" >&2
        exit 1
    fi
    if cmp -s "$copy/rtl/lane_rx.sv" "$root/rtl/lane_rx.sv"; then
        echo "reset_test: $fault changed nothing" >&2
        exit 1
    fi
    src=$copy/rtl
fi

# build and run
echo "reset_test: compiling $src" >&2
iverilog -g2012 -o "$out/reset_test.vvp" "$root/tb/reset_test.sv" "$src"/*.sv 2>"$out/iverilog.log" || {
    cat "$out/iverilog.log" >&2
    echo "reset_test: compile failed" >&2
    exit 1
}
vvp -n "$out/reset_test.vvp" >"$out/reset_test.out" || {
    echo "reset_test: vvp failed" >&2
    exit 1
}

count=$(sed -n 's/^reset_x = \([0-9][0-9]*\)$/\1/p' "$out/reset_test.out")
wrong=$(sed -n 's/^status_errors = \([0-9][0-9]*\)$/\1/p' "$out/reset_test.out")
lines=$(grep -c . "$out/reset_test.out" || true)
if [ -z "$count" ] || [ -z "$wrong" ] || [ "$lines" -ne 2 ]; then
    cat "$out/reset_test.out" >&2
    echo "reset_test: no count in the output" >&2
    exit 1
fi

if [ "${1:-}" = "--planted" ]; then
    echo "planted reset_x = $count"
    if [ "$count" -eq 0 ]; then
        echo "reset_test: the planted flop went unseen" >&2
        exit 1
    fi
    exit 0
fi

# A training or measurement that ends in another status than expected fails too
echo "reset_x = $count"
if [ "$wrong" -ne 0 ]; then
    echo "reset_test: $wrong of the short runs ended in an unexpected status" >&2
    exit 1
fi
[ "$count" -eq 0 ]
