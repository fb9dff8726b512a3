zu::begin zu_fingered -p_bottom 2.33
zu::read_sizes [file join $root tests cases fingered_gate.cdl] zu_fingered

# FINGERS
# Two fingers of the pair and the cascode end on their inner nets, and the
# three of the switch and the source on their outer nets.
foreach {name count} {MP1 2 MP2 2 MP3 3 MP4 3 MP7A 2 MP7B 2 MP8A 3 MP8B 3 MDN1 2 MDN2 2 MC1 2 MC2 2} {
    zu::fingers $name $count
}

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
