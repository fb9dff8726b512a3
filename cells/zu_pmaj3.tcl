zu::begin zu_pmaj3 -p_bottom 2.335
zu::read_sizes [file join $root cells zu_pmaj3.cdl] zu_pmaj3

# WIDTHS THE LAYOUT HOLDS
# The tree's link beyond its strips must clear the source strap.
zu::width_range {MP1 MP2 MP3 MP4} 0.30 0.70
zu::width_range {MPAT MPBT1 MPCT1 MPCT2 MPBT2 MPAF MPBF1 MPCF1 MPCF2 MPBF2} 0.34 0.37
zu::width_range {MP8A MP8B MP7A MP7B} 0.30 0.60
zu::width_range {MDN1 MDN2} 0.30 0.30
zu::width_range {MC1 MC2} 0.30 0.80

# GATE
# Each side's tree is one diffusion from the axis out to its switch:
# x |A| nsrc |B| y |C| n |C| x |B| n
zu::gate::draw pmos {
    pair {F MP1 T MP2}
    switch {F MP4 T MP3}
    tree {F {MPAT MPBT1 MPCT1 MPCT2 MPBT2} T {MPAF MPBF1 MPCF1 MPCF2 MPBF2}}
    cascode {F MP7A T MP7B}
    source {F MP8A T MP8B}
    diode {F MDN1 T MDN2}
    load {F MC1 T MC2}
} VBP VDD -levels {upper lower {A_T A_F} {B_T B_F} {C_T C_F}} -links {outer {0 4} strip {3 5} source {1}}

zu::finish $outdir {A_T A_F B_T B_F C_T C_F Y_T Y_F}
