zu::begin zu_on_template
zu::fit 0.84
zu::finish $outdir {}
