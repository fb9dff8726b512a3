zu::begin zu_syntax
zu::fit 0.84
set edge [expr {1 + 2}
zu::finish $outdir {}
