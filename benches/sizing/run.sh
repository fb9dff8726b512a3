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

# CELL NETLIST FOR NGSPICE
# The kit's devices are subcircuits, so every CDL device line gets an X prefix.
mkdir -p "$out"
cat "$root/cells/zu_pbuf.cdl" "$root/cells/zu_nbuf.cdl" | sed 's/^M/XM/' > "$out/zuphase_cells.spice"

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
status=0
for deck in "$@"; do
    name=$(basename "$deck" .sp)
    log=$out/$name/ngspice.log
    least=$(awk '$1 == "least" && $2 == "=" { print $3 }' "$log")
    if [ -z "$least" ]; then
        echo "$name: no least margin in $log"
        status=1
        continue
    fi
    printf '%-16s least %s V\n' "$name" "$least"
    grep -E '^(least[0-9]|precharge_[pn]) ' "$log" | sed 's/^/    /'
done
exit $status
