zu::begin zu_nxor2 -n_top 1.30
zu::read_sizes [file join $root cells zu_nxor2.cdl] zu_nxor2

# FINGERS
foreach switch {MN3A MN3B MN4A MN4B} {
    zu::fingers $switch 3
}
zu::fingers MDP1 4
zu::fingers MDP2 4
zu::fingers MC1 2
zu::fingers MC2 2

# WIDTHS THE LAYOUT HOLDS
# Vias over the strips lie at the middle of the narrowest that they land on,
# and below 0.38 um they push the input levels into the VDD rail. The tree
# and the switches lie under the source strap, and the tree's contact columns
# are shortened as far as half cover to keep it clear of the VSS rail.
zu::width_range {MN1 MN2} 0.38 0.80
zu::width_range {MN3AA MN3AB MN3AC MN4BA MN4BB MN4BC} 0.38 0.54
zu::width_range {MN4AA MN4AB MN4AC MN3BA MN3BB MN3BC} 0.38 0.67
zu::width_range {MNAF1 MNBF1 MNBF2 MNAT1 MNAF2 MNBT1 MNBT2 MNAT2} 0.30 0.67
zu::width_range {MN8A MN8B MN7A MN7B} 0.38 0.80
zu::width_range {MDP1A MDP1B MDP1C MDP1D MDP2A MDP2B MDP2C MDP2D} 0.30 0.98
zu::width_range {MC1A MC1B MC2A MC2B} 0.30 0.80

# GATE
# Each side holds two stacks from the source, with A's gates at mirrored
# places on both sides. The inner stack of each side feeds the other rail
# through its own switch at the axis:
# Y_T |MN4A| nti |A_F| nbf1 |B_F| nsrc |B_F| nbf2 |A_T| nfo |MN3A| Y_F on F.
# The three fingers of the inner switch give Y_T nti Y_T nti from the axis.
# The outer Y_T column reaches the lower level, and nti is a strip link.
# A_F runs to its gates in poly beyond its pins, so that B, every cycle,
# kicks both rails of A about alike instead of A_F alone beside it.
zu::gate::draw nmos {
    pair {F MN1 T MN2}
    switch {F MN3A T MN4B}
    tree {F {MN4A MNAF1 MNBF1 MNBF2 MNAT1} T {MN3B MNAF2 MNBT1 MNBT2 MNAT2}}
    cascode {F MN7A T MN7B}
    source {F MN8A T MN8B}
    diode {F MDP1 T MDP2}
    load {F MC1 T MC2}
} VBN VSS -levels {upper lower {B_T B_F} A_F 0.16 A_T} -runs {A_F} -links {outputs {0} lower {2} strip {1 3} column {5}}

zu::finish $outdir {A_T A_F B_T B_F Y_T Y_F}
