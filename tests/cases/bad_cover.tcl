zu::begin zu_bad_cover
zu::mos MP1 pmos 0.30 0.13 0.71 near 40
zu::fit 1.0
zu::finish $outdir {}
