#!/bin/sh
# Reset test of the controller logic in Icarus
#
# Prints one line, reset_x = N, on stdout and fails unless N is 0. With
# --planted it runs the test on a copy of rtl/ whose status register has lost its
# reset, and fails unless that copy shows unknown bits.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"
src=$root/rtl

# check the tools
for tool in iverilog vvp; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "reset_test: $tool not found" >&2
        exit 1
    fi
done

# plant a flop without reset in a copy
if [ "${1:-}" = "--planted" ]; then
    src=$out/planted_rtl
    rm -rf "$src"
    cp -r "$root/rtl" "$src"
    sed -i "s/^\( *\)status     <= '0;$/\1status     <= status;/" "$src/train_seq.sv"
    if cmp -s "$src/train_seq.sv" "$root/rtl/train_seq.sv"; then
        echo "reset_test: planted patch did not apply" >&2
        exit 1
    fi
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
lines=$(grep -c . "$out/reset_test.out" || true)
if [ -z "$count" ] || [ "$lines" -ne 1 ]; then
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

echo "reset_x = $count"
[ "$count" -eq 0 ]
