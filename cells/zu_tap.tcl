zu::begin zu_tap
zu::fit 0.84

zu::finish $outdir {}
