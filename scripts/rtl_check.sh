#!/bin/sh
# Synthesis checks of the controller logic
#
# Without an option: generic Yosys synthesis of the whole logic, which fails on any warning.
# With --cells: mapping of lane_rx and dq_ctrl onto the ASAP7 cells in the steps of the
# stock flow's synthesis, and the cell and flip-flop count of every module.
# With --table FILE: the same count from a Yosys stat report made earlier.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"

# Local counts of every module, excluding the modules kept apart below it, summed
# over its instances. Flip-flops are the DFF cells, latches the DLL and DHL cells (one
# in each clock gate). A report without module counts, or with unmapped cells, fails.
cell_table() {
    awk '
        /^=== design hierarchy ===/ { section = 0; next }
        /^=== .* ===$/ {
            name = $2; sub(/\$.*/, "", name); section = 1
            if (!(name in instances)) order[++modules] = name
            instances[name]++
            next
        }
        section && $NF == "cells" && $1 ~ /^[0-9]+$/ { cells[name] += $1; next }
        section && $NF ~ /^DFF/ { flops[name] += $1; next }
        section && $NF ~ /^(DLL|DHL)/ { latches[name] += $1; next }
        section && $NF ~ /^\$/ { other[name] += $1 }
        END {
            if (modules == 0) { print "rtl_check: no module counts in the report" > "/dev/stderr"; exit 1 }
            printf "%-16s %9s %9s %11s %8s\n", "module", "instances", "cells", "flip-flops", "latches"
            for (i = 1; i <= modules; i++) {
                m = order[i]
                if (other[m] > 0) { print "rtl_check: " m " holds unmapped cells" > "/dev/stderr"; exit 1 }
                printf "%-16s %9d %9d %11d %8d\n", m, instances[m], cells[m], flops[m], latches[m]
                total += cells[m]; total_flops += flops[m]; total_latches += latches[m]
            }
            printf "cells = %d\nflip_flops = %d\nlatches = %d\n", total, total_flops, total_latches
        }' "$1"
}

if [ "${1:-}" = "--table" ]; then
    if [ ! -f "${2:-}" ]; then
        echo "rtl_check: no report ${2:-} to count" >&2
        exit 1
    fi
    cell_table "$2"
    exit $?
fi

# check the tool
if ! command -v yosys >/dev/null 2>&1; then
    echo "rtl_check: yosys not found" >&2
    exit 1
fi

if [ "${1:-}" = "--cells" ]; then
    flow=${FLOW_HOME:-}
    lib=$flow/platforms/asap7/lib/NLDM
    maps=$flow/platforms/asap7/yoSys
    scripts=$flow/scripts
    seq=$lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
    libs="$lib/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz $lib/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz \
          $lib/asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz $seq $lib/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"
    for file in $libs $maps/cells_latch_R.v $maps/cells_adders_R.v $scripts/abc_area.script; do
        if [ ! -f "$file" ]; then
            echo "rtl_check: $file is missing; set FLOW_HOME to the ORFS flow folder" >&2
            exit 1
        fi
    done

    # The stock flow's worst-case corner (CORNER = WC), its dont-use list and its clock
    # gate, with the defines that the flow's configuration sets
    lib_args=""
    for file in $libs; do
        lib_args="$lib_args -liberty $file"
    done
    dont_use="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"
    clkgate=$flow/platforms/asap7/yoSys/cells_clkgate_R.v
    printf '%s\n' 'set_driving_cell BUFx2_ASAP7_75t_R' 'set_load 3.898' > "$out/abc.constr"

    # Map each block twice: flat, as the flow does, for the total, and with its main
    # modules kept apart, for the count of each. Keeping them apart costs cells at
    # their edges.
    for block in lane_rx dq_ctrl; do
        case $block in
            lane_rx) kept="pam3_prbs_chk" ;;
            dq_ctrl) kept="read_train dq_regs train_seq zq_loop" ;;
        esac
        for run in flat modules; do
            keep_cmds=""
            if [ "$run" = modules ]; then
                for module in $kept; do
                    keep_cmds="$keep_cmds setattr -mod -set keep_hierarchy 1 $module*;"
                done
            fi
            echo "rtl_check: mapping $block onto ASAP7 cells ($run)" >&2
            log=$out/cells_${block}_$run.log
            if ! yosys -q -l "$log" -p "
                read_liberty -overwrite -setattr liberty_cell -lib $libs;
                read_slang -D OPENROAD_CLKGATE -D ASAP7_CELLS $root/rtl/*.sv $clkgate --top $block --keep-hierarchy;
                hierarchy -check -top $block;
                $keep_cmds
                synth -run :fine;
                flatten;
                synth -top $block -run fine:;
                opt -purge;
                extract_fa;
                techmap -map $maps/cells_adders_R.v;
                techmap;
                opt -fast -purge;
                techmap -map $maps/cells_latch_R.v;
                dfflibmap -liberty $seq $dont_use;
                opt;
                setundef -zero;
                abc -script $scripts/abc_area.script $lib_args $dont_use -constr $out/abc.constr;
                splitnets;
                opt_clean -purge;
                hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L;
                delete t:\$scopeinfo;
                tee -q -o $out/cells_${block}_$run.txt stat $lib_args" >/dev/null 2>&1; then
                echo "rtl_check: yosys failed, see $log" >&2
                tail -20 "$log" >&2
                exit 1
            fi
        done

        cell_table "$out/cells_${block}_modules.txt" > "$out/cells_${block}_modules.table"
        cell_table "$out/cells_${block}_flat.txt" > "$out/cells_${block}_flat.table"
        echo "== $block"
        sed 's/^\(cells\|flip_flops\|latches\) = /\1_by_module = /' "$out/cells_${block}_modules.table"
        grep ' = ' "$out/cells_${block}_flat.table"
    done

    # The flow buffers every port bit but the clocks, one cell each.
    for block in lane_rx dq_ctrl; do
        case $block in
            lane_rx) clocks=2 ;;
            dq_ctrl) clocks=1 ;;
        esac
        cells=$(awk '/^cells = / { print $3 }' "$out/cells_${block}_flat.table")
        bits=$(awk '/ port bits$/ { print $1; exit }' "$out/cells_${block}_flat.txt")
        for figure in "$cells" "$bits"; do
            case "$figure" in
                ''|*[!0-9]*)
                    echo "rtl_check: no cell or port count for $block" >&2
                    exit 1
                    ;;
            esac
        done
        echo "${block}_cells = $cells"
        echo "${block}_port_buffers = $((bits - clocks))"
        echo "${block}_cells_with_port_buffers = $((cells + bits - clocks))"
    done
    exit 0
fi

# read and synthesise
echo "rtl_check: synthesising dq_logic from $root/rtl"
log=$out/synth.log
if ! yosys -q -l "$log" -p "read_slang $root/rtl/*.sv --top dq_logic; synth -top dq_logic; stat; tee -o $out/stat.txt stat" >/dev/null 2>&1; then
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
