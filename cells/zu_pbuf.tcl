zu::begin zu_pbuf -p_bottom 2.33
zu::read_sizes [file join $root cells zu_pbuf.cdl] zu_pbuf

# FINGERS
zu::fingers MP3 3
zu::fingers MP4 3
zu::fingers MDN1 2
zu::fingers MDN2 2
zu::fingers MC1 2
zu::fingers MC2 2

# WIDTHS THE LAYOUT HOLDS
# The tree and the switch lie under the source strap, which must clear the
# VDD rail.
zu::width_range {MP1 MP2} 0.30 0.91
zu::width_range {MP3A MP3B MP3C MP4A MP4B MP4C} 0.30 0.69
zu::width_range {MP5 MP6} 0.30 0.69
zu::width_range {MP8A MP8B MP7A MP7B} 0.30 0.91
zu::width_range {MDN1A MDN1B MDN2A MDN2B} 0.30 0.38
zu::width_range {MC1A MC1B MC2A MC2B} 0.30 0.91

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
