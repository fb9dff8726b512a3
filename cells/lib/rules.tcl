# KIT RULES (um)
# One rule a line, named after the rule of the SG13G2 layout rules in the comment.
namespace eval zu::rule {
    variable activ_width 0.15               ;# Act.a
    variable activ_space 0.21               ;# Act.b
    variable gate_length 0.13               ;# Gat.a
    variable gate_extension 0.18            ;# Gat.c, GatPoly past Activ
    variable contact_size 0.16              ;# Cnt.a
    variable poly_space 0.18                ;# Gat.b
    variable activ_contact_enclosure 0.07   ;# Cnt.c
    variable poly_contact_enclosure 0.07    ;# Cnt.d
    variable poly_contact_to_activ 0.14     ;# Cnt.e
    variable contact_to_gate 0.11           ;# Cnt.f
    variable metal1_width 0.16              ;# M1.a
    variable metal1_space 0.18              ;# M1.b
    variable metal1_contact_endcap 0.05     ;# M1.c1
    variable metal1_area 0.09               ;# M1.d
    variable metal1_wide_space 0.22         ;# M1.e, beside a rail
    variable metal2_width 0.20              ;# M2.a
    variable metal2_space 0.21              ;# M2.b
    variable metal2_via_enclosure 0.005     ;# M2.c
    variable metal2_via_endcap 0.05         ;# M2.c1
    variable metal2_area 0.144              ;# M2.d
    variable metal3_width 0.20              ;# M3.a
    variable via_size 0.19                  ;# V1.a, V2.a
    variable metal1_via_enclosure 0.01      ;# V1.c
    variable metal1_via_endcap 0.05         ;# V1.c1
    variable nwell_pactiv_enclosure 0.31    ;# NW.c
}
