zu::begin zu_tap -class "CORE WELLTAP"
zu::fit 0.84

zu::finish $outdir {}
