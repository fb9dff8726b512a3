zu::begin zu_pbuf -p_bottom 2.26
zu::read_sizes [file join $root cells zu_pbuf.cdl] zu_pbuf

# WIDTHS THE LAYOUT HOLDS
# The pair and switch of one side share a diffusion, and so do the source
# and cascode of one side.
zu::width_range {MP1 MP2 MP3 MP4} 0.30 0.76
zu::width_range {MP5 MP6} 0.30 0.76
zu::width_range {MP8A MP8B MP7A MP7B} 0.30 0.60
zu::width_range {MDN1 MDN2} 0.30 0.30
zu::width_range {MC1 MC2} 0.30 0.80

# GATE
zu::gate::draw pmos {
    pair {F MP1 T MP2}
    switch {F MP4 T MP3}
    tree {F MP6 T MP5}
    cascode {F MP7A T MP7B}
    source {F MP8A T MP8B}
    diode {F MDN1 T MDN2}
    load {F MC1 T MC2}
} VBP VDD

zu::finish $outdir {A_T A_F Y_T Y_F}
