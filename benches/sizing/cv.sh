#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/sizing
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit

if [ $# -eq 0 ]; then
    set -- cv_typ.cir cv_slow.cir cv_w100_typ.cir
fi

# RUN FOLDERS
for deck in "$@"; do
    name=$(basename "$deck" .cir)
    dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$here/$name.cir" "$here/cv.inc" "$dir/"
done

# SIMULATION
for deck in "$@"; do
    basename "$deck" .cir
done | xargs -P 2 -I {} sh -c 'cd "$1/$2" && PDK=ihp-sg13g2 ngspice -b "$2.cir" > ngspice.log 2>&1' sh "$out" {}

# RESULTS
tclsh "$here/cv.tcl" "$out" "$@"
