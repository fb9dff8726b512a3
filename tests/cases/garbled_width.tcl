zu::begin zu_garbled
zu::mos MP1 pmos 0.3x 0.13 0.71
zu::fit 1.0
zu::finish $outdir {}
