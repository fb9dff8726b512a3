zu::begin zu_nbuf -n_top 1.30
zu::read_sizes [file join $root cells zu_nbuf.cdl] zu_nbuf

# FINGERS
zu::fingers MN3 2
zu::fingers MN4 2
zu::fingers MDP1 3
zu::fingers MDP2 3
zu::fingers MC1 2
zu::fingers MC2 2

# WIDTHS THE LAYOUT HOLDS
# The tree and the switch lie under the source strap, which must clear the
# VSS rail.
zu::width_range {MN1 MN2} 0.30 0.80
zu::width_range {MN3A MN3B MN4A MN4B} 0.30 0.54
zu::width_range {MN5 MN6} 0.30 0.54
zu::width_range {MN8A MN8B MN7A MN7B} 0.30 0.80
zu::width_range {MDP1A MDP1B MDP1C MDP2A MDP2B MDP2C} 0.30 0.47
zu::width_range {MC1A MC1B MC2A MC2B} 0.30 0.80

# GATE
zu::gate::draw nmos {
    pair {F MN1 T MN2}
    switch {F MN3 T MN4}
    tree {F MN5 T MN6}
    cascode {F MN7A T MN7B}
    source {F MN8A T MN8B}
    diode {F MDP1 T MDP2}
    load {F MC1 T MC2}
} VBN VSS

zu::finish $outdir {A_T A_F Y_T Y_F}
