#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/sizing
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
jobs=4

if [ $# -eq 0 ]; then
    set -- $(cd "$here" && ls *.sp)
fi

# DECKS AND CELL NETLIST
tclsh "$here/decks.tcl" "$out"

# RUN FOLDERS
for deck in "$@"; do
    name=$(basename "$deck" .sp)
    dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$here/$name.sp" "$here"/*.inc "$out/zuphase_cells.spice" "$dir/"
done

# SIMULATION
for deck in "$@"; do
    basename "$deck" .sp
done | xargs -P "$jobs" -I {} sh -c 'cd "$1/$2" && PDK=ihp-sg13g2 ngspice -b "$2.sp" > ngspice.log 2>&1' sh "$out" {}

# RESULTS
tclsh "$here/report.tcl" "$out" "$@"
