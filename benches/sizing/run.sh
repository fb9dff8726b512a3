#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/sizing
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
jobs=${SIZING_JOBS:-4}             # parallel ngspice runs
cells="zu_pbuf zu_nbuf zu_nxor2 zu_pmaj3"

if [ $# -eq 0 ]; then
    set -- $(cd "$here" && ls *.sp)
fi

# DECKS AND CELL NETLIST
tclsh "$here/decks.tcl" "$out"

# CLASS LOADS
# A class deck loads with the heaviest input of each phase, so the extracted cells must still agree.
for deck in "$@"; do
    case $(basename "$deck") in
        x_class1_*)
            tclsh "$here/sizing.tcl" inputs "$root/build/extracted" > "$out/inputs.txt" || { echo "$(basename "$deck" .sp): the class loads are not the heaviest inputs"; exit 1; }
            break
            ;;
    esac
done

# RUN FOLDERS
# Decks named x_* run on the netlists that signoff extracts from the layouts.
for deck in "$@"; do
    name=$(basename "$deck" .sp)
    dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$here/$name.sp" "$here"/*.inc "$dir/"
    case $name in
        x_*)
            for cell in $cells; do
                test -s "$root/build/extracted/$cell.spice" || { echo "$name: no build/extracted/$cell.spice, run make cells extract first"; exit 1; }
            done
            for cell in $cells; do
                cat "$root/build/extracted/$cell.spice"
            done > "$dir/zuphase_cells.spice"
            # A sizing study scales the widths of the extracted cells (SIZING_SCALE="zu_pbuf.all=2.5 n.tree=1").
            if [ -n "${SIZING_SCALE:-}" ]; then
                mv "$dir/zuphase_cells.spice" "$dir/drawn.spice"
                tclsh "$here/sizing.tcl" scaled "$dir/drawn.spice" "$dir/zuphase_cells.spice" $SIZING_SCALE || { echo "$name: cannot scale the widths by '$SIZING_SCALE'"; exit 1; }
            fi
            case $name in
                x_*_noload_*)
                    mv "$dir/zuphase_cells.spice" "$dir/loaded.spice"
                    tclsh "$here/sizing.tcl" unloaded "$dir/loaded.spice" "$dir/zuphase_cells.spice" || { echo "$name: no netlist without the load devices"; exit 1; }
                    ;;
            esac
            ;;
        *)
            cp "$out/zuphase_cells.spice" "$dir/"
            ;;
    esac
done

# SIMULATION
# Errors go to ngspice.err, because ngspice can write them into the middle of a measure line.
for deck in "$@"; do
    basename "$deck" .sp
done | xargs -P "$jobs" -I {} sh -c 'cd "$1/$2" && PDK=ihp-sg13g2 ngspice -b "$2.sp" > ngspice.log 2> ngspice.err' sh "$out" {}

# RESULTS
tclsh "$here/report.tcl" "$out" "$@"
