zu::begin zu_pmaj3 -p_bottom 2.315
zu::read_sizes [file join $root cells zu_pmaj3.cdl] zu_pmaj3

# FINGERS
zu::fingers MP3 3
zu::fingers MP4 3
zu::fingers MDN1 3
zu::fingers MDN2 3
zu::fingers MC1 2
zu::fingers MC2 2

# WIDTHS THE LAYOUT HOLDS
# Vias over the strips lie at the middle of the narrowest that they land on,
# and below 0.38 um they push the input levels into the VSS rail. The tree
# and the switch lie under the source strap, and the tree's contact columns
# are shortened as far as half cover to keep it clear of the VDD rail.
zu::width_range {MP1 MP2} 0.38 0.92
zu::width_range {MP3A MP3B MP3C MP4A MP4B MP4C} 0.38 0.70
zu::width_range {MPAT MPBT1 MPCT1 MPCT2 MPBT2 MPAF MPBF1 MPCF1 MPCF2 MPBF2} 0.38 0.89
zu::width_range {MP8A MP8B MP7A MP7B} 0.38 0.92
zu::width_range {MDN1A MDN1B MDN1C MDN2A MDN2B MDN2C} 0.30 0.80
zu::width_range {MC1A MC1B MC2A MC2B} 0.30 0.92

# GATE
# Each side's tree is one diffusion from the axis out to its switch:
# x |A| nsrc |B| y |C| n |B| x |C| n
# Every gate of one side takes a rail of one sense, so bars side by side
# couple the inputs in the sense that pulls one toward the other's value. C
# lies between A and B, and B, on the deepest level, runs to its gates in
# poly beyond its pins. With C's gate outermost, C stays the heaviest input,
# which the class decks load.
zu::gate::draw pmos {
    pair {F MP1 T MP2}
    switch {F MP4 T MP3}
    tree {F {MPAT MPBT1 MPCT1 MPBT2 MPCT2} T {MPAF MPBF1 MPCF1 MPBF2 MPCF2}}
    cascode {F MP7A T MP7B}
    source {F MP8A T MP8B}
    diode {F MDN1 T MDN2}
    load {F MC1 T MC2}
} VBP VDD -levels {upper lower {A_T A_F} {C_T C_F} {B_T B_F}} -runs {B_T B_F} -links {strip {0 4} outer {3 5} column {1}}

zu::finish $outdir {A_T A_F B_T B_F C_T C_F Y_T Y_F}
