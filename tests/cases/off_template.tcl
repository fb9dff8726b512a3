zu::begin zu_off_template
zu::fit 0.84
zu::rect metal3 0.12 2.30 0.84 2.60
zu::finish $outdir {}
