source [file join $root cells lib symmetry.tcl]

set symmetry_script [file join $root cells lib symmetry.tcl]
set symmetry_spice [file join $here cases symmetry_cell.spice]
set symmetry_cdl [file join $here cases symmetry_cell.cdl]
set symmetry_base [zu::symmetry::slurp $symmetry_spice]
set symmetry_permutation [zu::symmetry::slurp $symmetry_cdl]

proc symmetry_edit {text changes} {
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "the test cell has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# The test cell zu_x with lines added before its .ends (line 20) and text replaced.
proc symmetry_netlist {{extra ""} {changes {}}} {
    global symmetry_base
    set text [symmetry_edit $symmetry_base $changes]
    if {$extra ne ""} {
        set text [string map [list ".ends zu_x" "$extra\n.ends zu_x"] $text]
    }
    return $text
}

proc symmetry_cell {{extra ""} {changes {}}} {
    global symmetry_permutation
    return [zu::symmetry::read [symmetry_netlist $extra $changes] $symmetry_permutation zu_x]
}

# The exact refusal text, with no pattern characters.
proc symmetry_refusal {message body} {
    if {![catch {uplevel 1 $body} got]} {
        error "no error, expected '$message'"
    }
    if {$got ne $message} {
        error "error '$got', expected '$message'"
    }
}

# Runs the script, returning its exit status and its output with stderr.
proc symmetry_run {args} {
    global symmetry_script
    set status 0
    if {[catch {exec tclsh $symmetry_script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

set symmetry_usage "usage: tclsh cells/lib/symmetry.tcl -tolerance FF ?-quiet NET,NET,... -quiet-tolerance FF? ?-balance-tolerance FF? CELL ..."
set symmetry_quiet {VDD VSS VBP VBN}

proc symmetry_cdl {line} {
    global symmetry_permutation
    return [string map [list "*.SYMMETRY Y_T:Y_F A_T:A_F nt:nf" $line] $symmetry_permutation]
}

# SYMMETRIC CELL

case "symmetry: the symmetric test cell passes" {
    set data [zu::symmetry::load zu_x $symmetry_spice $symmetry_cdl]
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: each pair is reported with the first capacitor that touches it, T side first" {
    set data [symmetry_cell]
    expect_equal [lmap pair [dict get $data pairs] {zu::symmetry::summary $data $pair}] [list \
        "zu_x Y_T:Y_F worst 0.000 fF: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.300 fF" \
        "zu_x A_T:A_F worst 0.000 fF: C(A_T,VPC) 0.094 fF, image C(A_F,VPC) 0.094 fF" \
        "zu_x nt:nf worst 0.000 fF: C(nt,A_F) 0.094 fF, image C(nf,A_T) 0.094 fF"]
}

case "symmetry: the permutation of the committed buffers is read" {
    foreach cell {zu_pbuf zu_nbuf} {
        set text [zu::symmetry::slurp [file join $root cells $cell.cdl]]
        expect_equal [zu::symmetry::read_permutation $text $cell] {{Y_T Y_F} {A_T A_F} {nt nf} {ncast ncasf}}
    }
}

case "symmetry: the permutation and the balanced pair of zu_nxor2 are read" {
    set text [zu::symmetry::slurp [file join $root cells zu_nxor2.cdl]]
    expect_equal [zu::symmetry::read_permutation $text zu_nxor2] {{Y_T Y_F} {B_T B_F} {nto nfo} {nti nfi} {nbt1 nbf1} {nbt2 nbf2} {ncast ncasf}}
    expect_equal [zu::symmetry::read_balance $text zu_nxor2] {{line 4 pair {A_T A_F} nets {Y_T Y_F VPC}}}
}

# The transistors of a CDL written as an extracted netlist with no junction areas
proc symmetry_schematic {text cell} {
    set netlist ".subckt $cell\n"
    foreach line [split $text \n] {
        if {![string match -nocase M* $line]} continue
        if {![regexp {^M(\S+)((?:\s+\S+){5})\s.*\s(w=\S+)\s+(l=\S+)} $line -> name terminals width length]} {
            error "$cell: cannot read '$line'"
        }
        append netlist "X$name$terminals ad=0 pd=0 as=0 ps=0 $width $length\n"
    }
    return "$netlist.ends $cell\n"
}

case "symmetry: the transistors of every CDL with a *.SYMMETRY line map onto their images" {
    set checked {}
    foreach path [lsort [glob [file join $root cells *.cdl]]] {
        set cell [file rootname [file tail $path]]
        set text [zu::symmetry::slurp $path]
        if {![regexp -line -nocase {^\*\.SYMMETRY\s} $text]} continue
        set data [zu::symmetry::read [symmetry_schematic $text $cell] $text $cell]
        expect_equal [zu::symmetry::device_failures $data] {}
        lappend checked $cell
    }
    expect_equal $checked {zu_nbuf zu_nxor2 zu_pbuf zu_pmaj3}
}

# TOLERANCE

case "symmetry: a difference of 0.049 fF passes a tolerance of 0.05 fF" {
    set data [symmetry_cell "Cx0 Y_T VDD 0.300f\nCx1 Y_F VDD 0.349f"]
    expect_equal [zu::symmetry::summary $data {Y_T Y_F}] \
        "zu_x Y_T:Y_F worst 0.049 fF: C(Y_T,VDD) 0.300 fF, image C(Y_F,VDD) 0.349 fF"
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: a difference of 0.051 fF on the F side fails a tolerance of 0.05 fF" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.300 fF, image C(Y_F,VDD) 0.351 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.300f\nCx1 Y_F VDD 0.351f"] 0.05
    }
}

case "symmetry: a difference of 0.051 fF on the T side fails a tolerance of 0.05 fF" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.351 fF, image C(Y_F,VDD) 0.300 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.351f\nCx1 Y_F VDD 0.300f"] 0.05
    }
}

case "symmetry: a tolerance that is not a number fails" {
    symmetry_refusal "zu_x: tolerance '0.05fF' is not a capacitance in fF" { zu::symmetry::check [symmetry_cell] 0.05fF }
}

# WORST DIFFERENCE

foreach {order extra} {
    "smaller first" "Cx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.32f\nCx2 Y_T VSS 0.40f\nCx3 Y_F VSS 0.44f"
    "larger first"  "Cx2 Y_T VSS 0.40f\nCx3 Y_F VSS 0.44f\nCx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.32f"
} {
    case "symmetry: the larger of two differences of a pair is the worst, $order" {
        expect_equal [zu::symmetry::summary [symmetry_cell $extra] {Y_T Y_F}] \
            "zu_x Y_T:Y_F worst 0.040 fF: C(Y_T,VSS) 0.400 fF, image C(Y_F,VSS) 0.440 fF"
    }
}

foreach {order extra worse better} {
    "Y larger"  "Cx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.34f\nCx2 A_T VDD 0.30f\nCx3 A_F VDD 0.32f" Y_T:Y_F A_T:A_F
    "A larger"  "Cx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.32f\nCx2 A_T VDD 0.30f\nCx3 A_F VDD 0.34f" A_T:A_F Y_T:Y_F
} {
    case "symmetry: two pairs keep their own worst difference, $order" {
        set data [symmetry_cell $extra]
        lassign [split $worse :] true false
        expect_equal [zu::symmetry::summary $data [list $true $false]] \
            "zu_x $worse worst 0.040 fF: C($true,VDD) 0.300 fF, image C($false,VDD) 0.340 fF"
        lassign [split $better :] true false
        expect_equal [zu::symmetry::summary $data [list $true $false]] \
            "zu_x $better worst 0.020 fF: C($true,VDD) 0.300 fF, image C($false,VDD) 0.320 fF"
        lassign [split $worse :] true false
        symmetry_refusal "zu_x $worse outside 0.030 fF: C($true,VDD) 0.300 fF, image C($false,VDD) 0.340 fF" {
            zu::symmetry::check $data 0.03
        }
    }
}

case "symmetry: a pair that no capacitor touches has a worst difference of zero" {
    set text [regsub -all -line {^Cw.*\n} $symmetry_base ""]
    set data [zu::symmetry::read $text $symmetry_permutation zu_x]
    expect_equal [zu::symmetry::summary $data {A_T A_F}] "zu_x A_T:A_F worst 0.000 fF: no capacitor touches A_T or A_F"
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

# CAPACITANCE

case "symmetry: capacitors between the same nets add up, in either net order" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.300 fF, image C(Y_F,VDD) 0.360 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.20f\nCx1 VDD Y_T 0.10f\nCx2 Y_F VDD 0.36f"] 0.05
    }
    expect_equal [zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.20f\nCx1 VDD Y_T 0.10f\nCx2 Y_F VDD 0.30f"] 0.05] \
        "zu_x symmetric within 0.050 fF"
}

case "symmetry: a capacitor on the T side without an image is compared with zero" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.060 fF, image C(Y_F,VDD) 0.000 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.06f"] 0.05
    }
}

case "symmetry: a capacitor on the F side without an image is compared with zero" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.000 fF, image C(Y_F,VDD) 0.060 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 VDD Y_F 0.06f"] 0.05
    }
}

case "symmetry: values with a suffix and with an exponent are read alike" {
    set data [symmetry_cell "Cx0 Y_T VDD 1.2f\nCx1 Y_F VDD 1.2e-15\nCx2 A_T VDD 0.0012p\nCx3 A_F VDD 1.2F"]
    expect_equal [zu::symmetry::check $data 1e-9] "zu_x symmetric within 0.000 fF"
    expect_near [zu::symmetry::number 064f] 64e-15 1e-20
}

case "symmetry: a capacitor between two pairs fails both, each side named from its own pair" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,nf) 0.000 fF, image C(Y_F,nt) 0.100 fF\nzu_x nt:nf outside 0.050 fF: C(nt,Y_F) 0.100 fF, image C(nf,Y_T) 0.000 fF" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_F nt 0.1f"] 0.05
    }
}

# QUIET NETS

case "symmetry: a difference of 0.06 fF to VSS passes a quiet tolerance of 0.20 fF" {
    set data [symmetry_cell "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.36f"]
    expect_equal [zu::symmetry::summary $data {Y_T Y_F} $symmetry_quiet] \
        "zu_x Y_T:Y_F worst 0.000 fF to moving nets: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.300 fF; worst 0.060 fF to quiet nets: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF"
    expect_equal [zu::symmetry::check $data 0.05 $symmetry_quiet 0.20] \
        "zu_x symmetric within 0.050 fF (moving) and 0.200 fF (quiet)"
}

case "symmetry: a difference of 0.06 fF to VPC fails a tolerance of 0.05 fF beside a quiet tolerance of 0.20 fF" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF to moving nets: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.360 fF" {
        zu::symmetry::check [symmetry_cell "" {"Cw5 VPC Y_F 0.3f" "Cw5 VPC Y_F 0.36f"}] 0.05 $symmetry_quiet 0.20
    }
}

case "symmetry: a difference of 0.049 fF to VPC passes a tolerance of 0.05 fF beside a quiet tolerance" {
    set data [symmetry_cell "" {"Cw6 VPC Y_T 0.3f" "Cw6 VPC Y_T 0.349f"}]
    expect_equal [zu::symmetry::check $data 0.05 $symmetry_quiet 0.20] \
        "zu_x symmetric within 0.050 fF (moving) and 0.200 fF (quiet)"
}

case "symmetry: a difference of 0.199 fF to VDD passes a quiet tolerance of 0.20 fF" {
    set data [symmetry_cell "Cx0 Y_T VDD 0.300f\nCx1 Y_F VDD 0.499f"]
    expect_equal [zu::symmetry::check $data 0.05 $symmetry_quiet 0.20] \
        "zu_x symmetric within 0.050 fF (moving) and 0.200 fF (quiet)"
}

foreach {side extra first second} {
    T "Cx0 Y_T VDD 0.501f\nCx1 Y_F VDD 0.300f" 0.501 0.300
    F "Cx0 Y_T VDD 0.300f\nCx1 Y_F VDD 0.501f" 0.300 0.501
} {
    case "symmetry: a difference of 0.201 fF to VDD on the $side side fails a quiet tolerance of 0.20 fF" {
        symmetry_refusal "zu_x Y_T:Y_F outside 0.200 fF to quiet nets: C(Y_T,VDD) $first fF, image C(Y_F,VDD) $second fF" {
            zu::symmetry::check [symmetry_cell $extra] 0.05 $symmetry_quiet 0.20
        }
    }
}

case "symmetry: a pair outside both tolerances fails once in each class" {
    set extra "Cx0 Y_T VBN 0.10f\nCx1 Y_F VBN 0.35f"
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF to moving nets: C(Y_T,nsrc) 0.241 fF, image C(Y_F,nsrc) 0.341 fF\nzu_x Y_T:Y_F outside 0.200 fF to quiet nets: C(Y_T,VBN) 0.100 fF, image C(Y_F,VBN) 0.350 fF" {
        zu::symmetry::check [symmetry_cell $extra {"Cw8 Y_F nsrc 2.4121e-16" "Cw8 Y_F nsrc 3.4121e-16"}] 0.05 $symmetry_quiet 0.20
    }
}

# The moving pairs change Cw5 (Y_F) and Cw8 (Y_F), which precede Cw6 and Cw9 of Y_T.
foreach {order moving quiet} {
    "smaller first" {"Cw5 VPC Y_F 0.3f" "Cw5 VPC Y_F 0.32f" "Cw8 Y_F nsrc 2.4121e-16" "Cw8 Y_F nsrc 2.8121e-16"}
                    "Cx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.33f\nCx2 Y_T VSS 0.40f\nCx3 Y_F VSS 0.49f"
    "larger first"  {"Cw5 VPC Y_F 0.3f" "Cw5 VPC Y_F 0.34f" "Cw8 Y_F nsrc 2.4121e-16" "Cw8 Y_F nsrc 2.6121e-16"}
                    "Cx2 Y_T VSS 0.40f\nCx3 Y_F VSS 0.49f\nCx0 Y_T VDD 0.30f\nCx1 Y_F VDD 0.33f"
} {
    case "symmetry: each class keeps its own worst difference, $order" {
        set data [symmetry_cell $quiet $moving]
        set moving_worst [expr {$order eq "smaller first" ? "C(Y_T,nsrc) 0.241 fF, image C(Y_F,nsrc) 0.281 fF" : "C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.340 fF"}]
        expect_equal [zu::symmetry::summary $data {Y_T Y_F} $symmetry_quiet] \
            "zu_x Y_T:Y_F worst 0.040 fF to moving nets: $moving_worst; worst 0.090 fF to quiet nets: C(Y_T,VSS) 0.400 fF, image C(Y_F,VSS) 0.490 fF"
        symmetry_refusal "zu_x Y_T:Y_F outside 0.030 fF to moving nets: $moving_worst\nzu_x Y_T:Y_F outside 0.080 fF to quiet nets: C(Y_T,VSS) 0.400 fF, image C(Y_F,VSS) 0.490 fF" {
            zu::symmetry::check $data 0.03 $symmetry_quiet 0.08
        }
    }
}

foreach {order extra} {
    "quiet first"  "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.34f\nCx2 Y_T A_F 0.30f\nCx3 Y_F A_T 0.39f"
    "moving first" "Cx2 Y_T A_F 0.30f\nCx3 Y_F A_T 0.39f\nCx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.34f"
} {
    case "symmetry: a larger moving difference is not taken for the quiet worst, $order" {
        expect_equal [zu::symmetry::summary [symmetry_cell $extra] {Y_T Y_F} $symmetry_quiet] \
            "zu_x Y_T:Y_F worst 0.090 fF to moving nets: C(Y_T,A_F) 0.300 fF, image C(Y_F,A_T) 0.390 fF; worst 0.040 fF to quiet nets: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.340 fF"
    }
}

case "symmetry: a capacitor between a quiet net and VPC maps onto itself" {
    set data [symmetry_cell "Cx0 VSS VPC 0.5f\nCx1 VPC VBN 0.7f"]
    expect_equal [zu::symmetry::summary $data {Y_T Y_F} $symmetry_quiet] \
        "zu_x Y_T:Y_F worst 0.000 fF to moving nets: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.300 fF; worst 0.000 fF to quiet nets: no capacitor joins Y_T or Y_F to a quiet net"
    expect_equal [zu::symmetry::check $data 0 $symmetry_quiet 0] \
        "zu_x symmetric within 0.000 fF (moving) and 0.000 fF (quiet)"
}

case "symmetry: a pair that no moving capacitor touches has a moving worst of zero" {
    set text [regsub -all -line {^Cw.*\n} $symmetry_base ""]
    set data [zu::symmetry::read $text $symmetry_permutation zu_x]
    expect_equal [zu::symmetry::summary $data {A_T A_F} $symmetry_quiet] \
        "zu_x A_T:A_F worst 0.000 fF to moving nets: no capacitor joins A_T or A_F to a moving net; worst 0.000 fF to quiet nets: no capacitor joins A_T or A_F to a quiet net"
}

case "symmetry: without quiet nets a difference to VSS is held to the one tolerance" {
    set data [symmetry_cell "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.36f"]
    expect_equal [zu::symmetry::summary $data {Y_T Y_F}] \
        "zu_x Y_T:Y_F worst 0.060 fF: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF"
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF" {
        zu::symmetry::check $data 0.05
    }
    expect_equal [zu::symmetry::check [symmetry_cell "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.349f"] 0.05] \
        "zu_x symmetric within 0.050 fF"
}

# QUIET OPTIONS

foreach {label quiet message} {
    "a quiet net that is a T net"      {VDD Y_T} "zu_x: quiet net Y_T is also in the permutation, in the pair Y_T:Y_F"
    "a quiet net that is an F net"     {VSS nf}  "zu_x: quiet net nf is also in the permutation, in the pair nt:nf"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::check [symmetry_cell] 0.05 $quiet 0.20 }
        symmetry_refusal $message { zu::symmetry::summary [symmetry_cell] {A_T A_F} $quiet }
    }
}

foreach {label tolerance quiet_tolerance message} {
    "a quiet tolerance with a unit"       0.05  0.2fF  "zu_x: quiet tolerance '0.2fF' is not a capacitance in fF"
    "a quiet tolerance that is NaN"       0.05  NaN    "zu_x: quiet tolerance 'NaN' is not a capacitance in fF"
    "a negative quiet tolerance"          0.05  -0.2   "zu_x: quiet tolerance '-0.2' is negative"
    "a negative tolerance"                -0.05 0.2    "zu_x: tolerance '-0.05' is negative"
    "a hexadecimal tolerance"             0x1   0.2    "zu_x: tolerance '0x1' is not a capacitance in fF"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::check [symmetry_cell] $tolerance $symmetry_quiet $quiet_tolerance }
    }
}

case "symmetry: a tolerance with a leading zero is read as decimal" {
    expect_equal [zu::symmetry::check [symmetry_cell] 0.05 $symmetry_quiet 08] \
        "zu_x symmetric within 0.050 fF (moving) and 8.000 fF (quiet)"
}

case "symmetry: quiet nets without a quiet tolerance fail" {
    symmetry_refusal "zu_x: the quiet nets VDD, VSS, VBP, VBN have no quiet tolerance" {
        zu::symmetry::check [symmetry_cell] 0.05 $symmetry_quiet
    }
}

case "symmetry: a quiet tolerance without quiet nets fails" {
    symmetry_refusal "zu_x: the quiet tolerance 0.20 fF has no quiet nets" {
        zu::symmetry::check [symmetry_cell] 0.05 {} 0.20
    }
}

case "symmetry: a quiet net list is read" {
    expect_equal [zu::symmetry::quiet_nets VDD,VSS,VBP,VBN] {VDD VSS VBP VBN}
    expect_equal [zu::symmetry::quiet_nets VSS] VSS
}

foreach {label text message} {
    "an empty quiet net list"            ""          "the quiet net list is empty"
    "a quiet net list of a comma"        ","         "the quiet net list ',' has an empty name"
    "a quiet net list with two commas"   "VDD,,VSS"  "the quiet net list 'VDD,,VSS' has an empty name"
    "a quiet net list ending in a comma" "VDD,VSS,"  "the quiet net list 'VDD,VSS,' has an empty name"
    "a quiet net list with a space"      "VDD,V SS"  "the quiet net list 'VDD,V SS' holds 'V SS', which is not a net name"
    "a quiet net list with a pair"       "VDD:VSS"   "the quiet net list 'VDD:VSS' holds 'VDD:VSS', which is not a net name"
    "a quiet net list that is an option" "-quiet-tolerance" "the quiet net list '-quiet-tolerance' holds '-quiet-tolerance', which is not a net name"
    "a quiet net named twice"            "VDD,VSS,VDD" "the quiet net list 'VDD,VSS,VDD' names VDD twice"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::quiet_nets $text }
    }
}

case "symmetry: the command line is read with and without quiet nets" {
    expect_equal [zu::symmetry::options {-tolerance 0.05 zu_pbuf zu_nbuf}] \
        {tolerance 0.05 quiet {} quiet_tolerance {} balance_tolerance {} cells {zu_pbuf zu_nbuf}}
    expect_equal [zu::symmetry::options {-quiet-tolerance 0.20 -quiet VDD,VSS -tolerance 0.05 zu_pbuf}] \
        {tolerance 0.05 quiet {VDD VSS} quiet_tolerance 0.2 balance_tolerance {} cells zu_pbuf}
}

foreach {label words message} {
    "-quiet without -quiet-tolerance"   {-tolerance 0.05 -quiet VDD,VSS zu_pbuf}  "option -quiet is given without -quiet-tolerance"
    "-quiet-tolerance without -quiet"   {-tolerance 0.05 -quiet-tolerance 0.2 zu_pbuf} "option -quiet-tolerance is given without -quiet"
    "an empty -quiet"                   {-tolerance 0.05 -quiet {} -quiet-tolerance 0.2 zu_pbuf} "the quiet net list is empty"
    "a garbled -quiet"                  {-tolerance 0.05 -quiet VDD,,VSS -quiet-tolerance 0.2 zu_pbuf} "the quiet net list 'VDD,,VSS' has an empty name"
    "a -quiet-tolerance in fF"          {-tolerance 0.05 -quiet VDD -quiet-tolerance 0.2fF zu_pbuf} "quiet tolerance '0.2fF' is not a capacitance in fF"
    "a negative -quiet-tolerance"       {-tolerance 0.05 -quiet VDD -quiet-tolerance -0.2 zu_pbuf} "quiet tolerance '-0.2' is negative"
    "a negative -tolerance"             {-tolerance -0.05 zu_pbuf}                "tolerance '-0.05' is negative"
    "an option given twice"             {-tolerance 0.05 -quiet VDD -quiet VSS -quiet-tolerance 0.2 zu_pbuf} "option -quiet is given twice"
    "an option without a value"         {-tolerance}                              "option -tolerance has no value"
    "an unknown option"                 {-tolerance 0.05 -quiet_tolerance 0.2 zu_pbuf} "unknown option -quiet_tolerance\n$symmetry_usage"
    "no cell"                           {-tolerance 0.05 -quiet VDD -quiet-tolerance 0.2} $symmetry_usage
} {
    case "symmetry: the script with $label fails" {
        expect_equal [symmetry_run {*}$words] [list 1 [subst $message]]
    }
}

# The script finds its cells from its own place, so a copy of it is run from a scratch root that
# holds the test cell as build/extracted/CELL.spice and cells/CELL.cdl.
proc symmetry_run_files {cell netlist cdl args} {
    global root symmetry_script
    set scratch [file join $root build test_symmetry]
    file delete -force $scratch
    file mkdir [file join $scratch cells lib] [file join $scratch build extracted]
    file copy $symmetry_script [file join $scratch cells lib symmetry.tcl]
    foreach {path text} [list build/extracted/$cell.spice $netlist cells/$cell.cdl $cdl] {
        set handle [open [file join $scratch $path] w]
        puts -nonewline $handle $text
        close $handle
    }
    set symmetry_script [file join $scratch cells lib symmetry.tcl]
    try {
        return [symmetry_run {*}$args $cell]
    } finally {
        set symmetry_script [file join $root cells lib symmetry.tcl]
    }
}

proc symmetry_run_cell {netlist args} {
    global symmetry_permutation
    return [symmetry_run_files zu_x $netlist $symmetry_permutation {*}$args]
}

case "symmetry: the script prints both classes of each pair and both tolerances" {
    set netlist [symmetry_netlist "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.36f"]
    expect_equal [symmetry_run_cell $netlist -tolerance 0.05 -quiet VDD,VSS,VBP,VBN -quiet-tolerance 0.20] [list 0 [join {
        "zu_x Y_T:Y_F worst 0.000 fF to moving nets: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.300 fF; worst 0.060 fF to quiet nets: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF"
        "zu_x A_T:A_F worst 0.000 fF to moving nets: C(A_T,VPC) 0.094 fF, image C(A_F,VPC) 0.094 fF; worst 0.000 fF to quiet nets: no capacitor joins A_T or A_F to a quiet net"
        "zu_x nt:nf worst 0.000 fF to moving nets: C(nt,A_F) 0.094 fF, image C(nf,A_T) 0.094 fF; worst 0.000 fF to quiet nets: no capacitor joins nt or nf to a quiet net"
        "zu_x symmetric within 0.050 fF (moving) and 0.200 fF (quiet)"
    } \n]]
}

case "symmetry: the script without quiet nets holds a difference to VSS to the one tolerance" {
    set netlist [symmetry_netlist "Cx0 Y_T VSS 0.30f\nCx1 Y_F VSS 0.36f"]
    expect_equal [symmetry_run_cell $netlist -tolerance 0.05] [list 1 [join {
        "zu_x Y_T:Y_F worst 0.060 fF: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF"
        "zu_x A_T:A_F worst 0.000 fF: C(A_T,VPC) 0.094 fF, image C(A_F,VPC) 0.094 fF"
        "zu_x nt:nf worst 0.000 fF: C(nt,A_F) 0.094 fF, image C(nf,A_T) 0.094 fF"
        "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VSS) 0.300 fF, image C(Y_F,VSS) 0.360 fF"
    } \n]]
}

case "symmetry: the script fails a quiet net that is in the permutation before it prints a pair" {
    expect_equal [symmetry_run_cell $symmetry_base -tolerance 0.05 -quiet VDD,A_F -quiet-tolerance 0.20] \
        [list 1 "zu_x: quiet net A_F is also in the permutation, in the pair A_T:A_F"]
}

# TRANSISTORS

case "symmetry: a device without an image fails" {
    symmetry_refusal "zu_x Y_T:Y_F A_T:A_F: line 20: X7 (Y_T A_T VDD VDD sg13_lv_pmos w=0.34u l=0.13u) has no image" {
        zu::symmetry::check [symmetry_cell "X7 Y_T A_T VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.34u l=0.13u"] 0.05
    }
}

case "symmetry: a device whose image has another width fails" {
    symmetry_refusal "zu_x Y_T:Y_F nt:nf: line 3: X0 (Y_T Y_F nt VDD sg13_lv_pmos w=1u l=0.13u) has no image\nzu_x Y_T:Y_F nt:nf: line 4: X1 (nf Y_T Y_F VDD sg13_lv_pmos w=1.01u l=0.13u) has no image" {
        zu::symmetry::check [symmetry_cell "" {"ps=2.68u w=1u" "ps=2.68u w=1.01u"}] 0.05
    }
}

case "symmetry: a device whose image has another model fails" {
    symmetry_refusal "zu_x Y_T:Y_F: line 8: X5 (VSS Y_F VSS VSS sg13_lv_nmos w=1u l=0.5u) has no image\nzu_x Y_T:Y_F: line 9: X6 (VSS Y_T VSS VSS sg13_hv_nmos w=1u l=0.5u) has no image" {
        zu::symmetry::check [symmetry_cell "" {"X6 VSS Y_T VSS VSS sg13_lv_nmos" "X6 VSS Y_T VSS VSS sg13_hv_nmos"}] 0.05
    }
}

case "symmetry: two devices with one image between them fail" {
    set copy "X7 Y_T Y_F nt VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.3p ps=2.6u w=1u l=0.13u"
    symmetry_refusal "zu_x Y_T:Y_F nt:nf: line 20: X7 (Y_T Y_F nt VDD sg13_lv_pmos w=1u l=0.13u) has no image of its own: the images that fit it are taken (X1 by X0)" {
        zu::symmetry::check [symmetry_cell $copy] 0.05
    }
}

case "symmetry: an ad 1.5% larger than the image's fails" {
    symmetry_refusal "zu_x A_T:A_F nt:nf: line 5: X2 has ad 0.1173 um2 and its image X3 (line 6) has ad 0.1156 um2, more than 1% apart" {
        zu::symmetry::check [symmetry_cell "" {"X2 nt A_F nsrc VDD sg13_lv_pmos ad=0.1156p" "X2 nt A_F nsrc VDD sg13_lv_pmos ad=0.1173p"}] 0.05
    }
}

case "symmetry: an ad 0.5% larger than the image's passes" {
    set data [symmetry_cell "" {"X2 nt A_F nsrc VDD sg13_lv_pmos ad=0.1156p" "X2 nt A_F nsrc VDD sg13_lv_pmos ad=0.1162p"}]
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: a ps 1.5% smaller than the image's fails" {
    symmetry_refusal "zu_x A_T:A_F nt:nf: line 5: X2 has ps 0.7092 um and its image X3 (line 6) has ps 0.7200 um, more than 1% apart" {
        zu::symmetry::check [symmetry_cell "" {"as=64.6f ps=0.72u w=0.34u l=0.13u pre_layout=0\nX3" "as=64.6f ps=0.7092u w=0.34u l=0.13u pre_layout=0\nX3"}] 0.05
    }
}

case "symmetry: an image with drain and source exchanged passes" {
    set exchanged "X3 nsrc A_T nf VDD sg13_lv_pmos ad=64.6f pd=0.72u as=0.1156p ps=1.36u w=0.34u l=0.13u pre_layout=0"
    set data [symmetry_cell "" [list "X3 nf A_T nsrc VDD sg13_lv_pmos ad=0.1156p pd=1.36u as=64.6f ps=0.72u w=0.34u l=0.13u pre_layout=0" $exchanged]]
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: an image with drain and source exchanged but not its areas fails" {
    symmetry_refusal "zu_x A_T:A_F nt:nf: line 5: X2 has pd 1.3600 um and its image X3 (line 6) has ps 0.7200 um, more than 1% apart" {
        zu::symmetry::check [symmetry_cell "" {"X3 nf A_T nsrc" "X3 nsrc A_T nf"}] 0.05
    }
}

case "symmetry: a device with source and drain on one net matches its image in the fitting orientation" {
    set swapped "X6 VSS Y_T VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1.2u"
    set data [symmetry_cell "" [list "X6 VSS Y_T VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u" $swapped]]
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: a junction on the bulk net is not compared, as Magic gives a shared supply diffusion to one device" {
    set pair "X7 nt VBP VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=4.9p ps=26u w=0.3u l=0.5u\nX8 nf VBP VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0 ps=0 w=0.3u l=0.5u"
    expect_equal [zu::symmetry::check [symmetry_cell $pair] 0.05] "zu_x symmetric within 0.050 fF"
}

case "symmetry: a junction off the bulk net is compared on the same devices" {
    set pair "X7 nt VBP VDD VDD sg13_lv_pmos ad=0.102p pd=1.2u as=4.9p ps=26u w=0.3u l=0.5u\nX8 nf VBP VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0 ps=0 w=0.3u l=0.5u"
    symmetry_refusal "zu_x nt:nf: line 20: X7 has ad 0.1020 um2 and its image X8 (line 21) has ad 0.1000 um2, more than 1% apart" {
        zu::symmetry::check [symmetry_cell $pair] 0.05
    }
}

case "symmetry: capacitor and device failures are all reported" {
    symmetry_refusal "zu_x Y_T:Y_F outside 0.050 fF: C(Y_T,VDD) 0.060 fF, image C(Y_F,VDD) 0.000 fF\nzu_x Y_T:Y_F A_T:A_F: line 21: X7 (Y_T A_T VDD VDD sg13_lv_pmos w=0.34u l=0.13u) has no image" {
        zu::symmetry::check [symmetry_cell "Cx0 Y_T VDD 0.06f\nX7 Y_T A_T VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.34u l=0.13u"] 0.05
    }
}

# NETLIST SYNTAX

case "symmetry: a device continued on the next line, past a comment, is read whole" {
    set split "X0 Y_T Y_F nt VDD sg13_lv_pmos\n* areas\n+ ad=0.34p pd=2.68u\n+ as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0"
    set data [symmetry_cell "" [list "X0 Y_T Y_F nt VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0" $split]]
    expect_equal [zu::symmetry::check $data 0.05] "zu_x symmetric within 0.050 fF"
    symmetry_refusal "zu_x Y_T:Y_F A_T:A_F: line 23: X7 (Y_T A_T VDD VDD sg13_lv_pmos w=0.34u l=0.13u) has no image" {
        zu::symmetry::check [symmetry_cell "X7 Y_T A_T VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.34u l=0.13u" \
            [list "X0 Y_T Y_F nt VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0" $split]] 0.05
    }
}

case "symmetry: a garbled line in a continuation is reported at its first line" {
    symmetry_refusal "zu_x: line 20: cannot read 'Cx0 Y_T VDD 0.3f 1'" { symmetry_cell "Cx0 Y_T VDD\n+ 0.3f 1" }
}

foreach {label extra message} {
    "a capacitor value with a wrong suffix" "Cx0 Y_T VDD 0.3x"          "zu_x: line 20: cannot read 'Cx0 Y_T VDD 0.3x'"
    "a capacitor with three fields"    "Cx0 Y_T 0.3f"                      "zu_x: line 20: cannot read 'Cx0 Y_T 0.3f'"
    "a negative capacitor"             "Cx0 Y_T VDD -0.3f"                 "zu_x: line 20: cannot read 'Cx0 Y_T VDD -0.3f'"
    "a device with five fields"        "X7 Y_T A_T VDD sg13_lv_pmos w=1u"  "zu_x: line 20: cannot read 'X7 Y_T A_T VDD sg13_lv_pmos w=1u'"
    "a device parameter without a value" "X7 Y_T A_T VDD VDD sg13_lv_pmos w=1u l"  "zu_x: line 20: cannot read 'l' of X7"
    "a device area that is not a number" "X7 Y_T A_T VDD VDD sg13_lv_pmos ad=0.1.2p pd=1u as=0.1p ps=1u w=1u l=1u" "zu_x: line 20: X7 has ad=0.1.2p, which is not a number"
    "a device without ps"              "X7 Y_T A_T VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p w=1u l=1u" "zu_x: line 20: X7 has no ps"
    "a resistor"                       "R0 Y_T VDD 1k"                     "zu_x: line 20: R0 is neither a capacitor nor a transistor"
    "a MOSFET element"                 "M0 Y_T A_T VDD VDD pmos w=1u l=1u" "zu_x: line 20: M0 is neither a capacitor nor a transistor"
    "a dot command"                    ".param scale=1"                    "zu_x: line 20: cannot read '.param scale=1'"
    "a second subcircuit"              ".subckt zu_x A"                    "zu_x: line 20: a second .subckt"
} {
    case "symmetry: $label fails with its line" {
        symmetry_refusal $message { symmetry_cell $extra }
    }
}

foreach {label text message} {
    "an empty netlist"                ""                                            "zu_x: the netlist holds no devices and no capacitors"
    "a subcircuit with no element"    "* zu_x\n.subckt zu_x A\n.ends zu_x\n"       "zu_x: the netlist holds no devices and no capacitors"
    "a netlist of another cell"       ".subckt zu_y A B\nC0 A B 1f\n.ends zu_y\n"   "zu_x: line 1: the netlist holds subcircuit zu_y, not zu_x"
    "a netlist cut before .ends"      ".subckt zu_x A B\nC0 A B 1f\n"               "zu_x: the subcircuit has no .ends"
    "an element before .subckt"       "C0 A B 1f\n.subckt zu_x A B\n.ends zu_x\n"   "zu_x: line 1: C0 lies outside the subcircuit"
    "an element after .ends"          ".subckt zu_x A B\nC0 A B 1f\n.ends zu_x\nC1 A B 1f\n" "zu_x: line 4: C1 lies outside the subcircuit"
    "an .ends without .subckt"        ".ends zu_x\n"                                "zu_x: line 1: .ends without .subckt"
    "a continuation on the first line" "+ C0 A B 1f\n"                              "zu_x: line 1: a continuation with no line before it"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::read_netlist $text zu_x }
    }
}

# PERMUTATION

foreach {label line message} {
    "a net of the permutation not in the netlist" "*.SYMMETRY Y_T:Y_F A_T:A_F nt:nx" "zu_x: net nx of the permutation is not in the netlist"
    "a net mapped twice"              "*.SYMMETRY Y_T:Y_F A_T:A_F nt:Y_T"  "zu_x: CDL line 3: net Y_T is mapped twice"
    "a net mapped onto itself"        "*.SYMMETRY Y_T:Y_F A_T:A_T"         "zu_x: CDL line 3: net A_T is mapped twice"
    "a pair without a colon"          "*.SYMMETRY Y_T:Y_F A_T"             "zu_x: CDL line 3: cannot read the pair 'A_T'"
    "a pair with two colons"          "*.SYMMETRY Y_T:Y_F:A_T"             "zu_x: CDL line 3: cannot read the pair 'Y_T:Y_F:A_T'"
    "a line that names no pair"       "*.SYMMETRY"                         "zu_x: CDL line 3: the *.SYMMETRY line names no pair"
    "a CDL without a *.SYMMETRY line" "*"                                  "zu_x: the CDL has no *.SYMMETRY line"
    "a second *.SYMMETRY line"        "*.SYMMETRY Y_T:Y_F\n*.SYMMETRY A_T:A_F" "zu_x: the CDL has more than one *.SYMMETRY line (lines 3, 4)"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::read $symmetry_base [symmetry_cdl $line] zu_x }
    }
}

# SELF-MAPPED PAIRS
# The test cell zu_xor is an N-type XOR tree whose input pair A_T:A_F maps onto itself, with a
# *.BALANCE line (CDL line 4) that holds A_T and A_F against Y_T, Y_F and VPC.

set balance_spice [file join $here cases balance_cell.spice]
set balance_cdl [file join $here cases balance_cell.cdl]
set balance_base [zu::symmetry::slurp $balance_spice]
set balance_lines [zu::symmetry::slurp $balance_cdl]

# Lines are added before its .ends (line 30), and netlist and CDL text is replaced.
proc balance_cell {{extra ""} {changes {}} {cdl_changes {}}} {
    global balance_base balance_lines
    set netlist [symmetry_edit $balance_base $changes]
    if {$extra ne ""} {
        set netlist [string map [list ".ends zu_xor" "$extra\n.ends zu_xor"] $netlist]
    }
    return [zu::symmetry::read $netlist [symmetry_edit $balance_lines $cdl_changes] zu_xor]
}

proc balance_line {line} {
    return [list "*.BALANCE A_T:A_F Y_T Y_F VPC" $line]
}

case "symmetry: the test cell with a self-mapped pair passes both checks" {
    set data [zu::symmetry::load zu_xor $balance_spice $balance_cdl]
    expect_equal [dict get $data pairs] {{Y_T Y_F} {B_T B_F} {nt nf} {nbt nbf}}
    expect_equal [dict get $data balance] {{line 4 pair {A_T A_F} nets {Y_T Y_F VPC}}}
    expect_equal [zu::symmetry::check $data 0.05 {} "" 0.05] "zu_xor symmetric within 0.050 fF, balanced within 0.050 fF (A_T:A_F)"
    expect_equal [zu::symmetry::check $data 0.05 $symmetry_quiet 0.20 0.05] \
        "zu_xor symmetric within 0.050 fF (moving) and 0.200 fF (quiet), balanced within 0.050 fF (A_T:A_F)"
}

case "symmetry: a device gated by A_T on the F side has its image gated by A_T on the T side" {
    set data [balance_cell]
    expect_equal [zu::symmetry::image $data A_T] A_T
    expect_equal [zu::symmetry::device_failures $data] {}
    symmetry_refusal "zu_xor nt:nf nbt:nbf: line 6: X3 (nf A_T nbf VSS sg13_lv_nmos w=0.3u l=0.13u) has no image\nzu_xor nt:nf nbt:nbf: line 8: X5 (nt A_F nbt VSS sg13_lv_nmos w=0.3u l=0.13u) has no image" {
        zu::symmetry::check [balance_cell "" {"X5 nt A_T nbt" "X5 nt A_F nbt"}] 0.05 {} "" 0.05
    }
}

case "symmetry: a device gated by A_F on the T side whose image is gated by A_T fails" {
    symmetry_refusal "zu_xor nt:nf nbt:nbf: line 5: X2 (nt A_F nbf VSS sg13_lv_nmos w=0.3u l=0.13u) has no image\nzu_xor nt:nf nbt:nbf: line 7: X4 (nf A_T nbt VSS sg13_lv_nmos w=0.3u l=0.13u) has no image" {
        zu::symmetry::check [balance_cell "" {"X4 nf A_F nbt" "X4 nf A_T nbt"}] 0.05 {} "" 0.05
    }
}

foreach {side change first second} {
    T {"Cw6 A_T nt 0.09f" "Cw6 A_T nt 0.15f"} 0.150 0.090
    F {"Cw7 A_T nf 0.09f" "Cw7 A_T nf 0.15f"} 0.090 0.150
} {
    case "symmetry: C(A_T,nt) against its image C(A_T,nf), larger on the $side side, fails the pair nt:nf" {
        symmetry_refusal "zu_xor nt:nf outside 0.050 fF: C(nt,A_T) $first fF, image C(nf,A_T) $second fF" {
            zu::symmetry::check [balance_cell "" $change] 0.05 {} "" 0.05
        }
    }
}

case "symmetry: a capacitance of A_T to VPC above A_F's passes the permutation and fails the balance" {
    set text [symmetry_edit $balance_base {"Cw0 A_T VPC 0.2f" "Cw0 A_T VPC 0.3f"}]
    set unbalanced [zu::symmetry::read $text [symmetry_edit $balance_lines [balance_line *]] zu_xor]
    expect_equal [zu::symmetry::check $unbalanced 0.05] "zu_xor symmetric within 0.050 fF"
    symmetry_refusal "zu_xor A_T:A_F balance outside 0.050 fF to VPC: C(A_T,VPC) 0.300 fF, C(A_F,VPC) 0.200 fF" {
        zu::symmetry::check [zu::symmetry::read $text $balance_lines zu_xor] 0.05 {} "" 0.05
    }
}

# BALANCED PAIRS

foreach {side change first second} {
    A_T {"Cw0 A_T VPC 0.2f" "Cw0 A_T VPC 0.249f"} 0.249 0.200
    A_F {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.249f"} 0.200 0.249
} {
    case "symmetry: a balance difference of 0.049 fF, $side larger, passes a balance tolerance of 0.05 fF" {
        set data [balance_cell "" $change]
        expect_equal [zu::symmetry::balance_summary $data [lindex [dict get $data balance] 0]] \
            "zu_xor A_T:A_F balance worst 0.049 fF: C(A_T,VPC) $first fF, C(A_F,VPC) $second fF"
        expect_equal [zu::symmetry::check $data 0.05 {} "" 0.05] "zu_xor symmetric within 0.050 fF, balanced within 0.050 fF (A_T:A_F)"
    }
}

foreach {side change first second} {
    A_T {"Cw0 A_T VPC 0.2f" "Cw0 A_T VPC 0.251f"} 0.251 0.200
    A_F {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.251f"} 0.200 0.251
} {
    case "symmetry: a balance difference of 0.051 fF, $side larger, fails a balance tolerance of 0.05 fF" {
        symmetry_refusal "zu_xor A_T:A_F balance outside 0.050 fF to VPC: C(A_T,VPC) $first fF, C(A_F,VPC) $second fF" {
            zu::symmetry::check [balance_cell "" $change] 0.05 {} "" 0.05
        }
    }
}

case "symmetry: the balance tolerance is its own, apart from the moving tolerance" {
    set data [balance_cell "" {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.28f"}]
    expect_equal [zu::symmetry::check $data 0.05 {} "" 0.10] "zu_xor symmetric within 0.050 fF, balanced within 0.100 fF (A_T:A_F)"
    symmetry_refusal "zu_xor A_T:A_F balance outside 0.070 fF to VPC: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.280 fF" {
        zu::symmetry::check $data 0.10 {} "" 0.07
    }
}

case "symmetry: a capacitance to a balanced net on one rail only is compared with zero" {
    symmetry_refusal "zu_xor A_T:A_F balance outside 0.050 fF to VPC: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.000 fF" {
        zu::symmetry::check [balance_cell "" {"Cw1 A_F VPC 0.2f\n" ""}] 0.05 {} "" 0.05
    }
}

# Y_T is listed first on the *.BALANCE line and VPC last. A_F is raised to Y_T and Y_F alike, which
# keeps the pair Y_T:Y_F invariant.
foreach {order changes first last} {
    "larger first" {"Cw3 A_F Y_T 0.04f" "Cw3 A_F Y_T 0.08f" "Cw5 A_F Y_F 0.04f" "Cw5 A_F Y_F 0.08f" "Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.22f"}
                   "C(A_T,Y_T) 0.040 fF, C(A_F,Y_T) 0.080 fF" "C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.220 fF"
    "larger last"  {"Cw3 A_F Y_T 0.04f" "Cw3 A_F Y_T 0.06f" "Cw5 A_F Y_F 0.04f" "Cw5 A_F Y_F 0.06f" "Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.24f"}
                   "C(A_T,Y_T) 0.040 fF, C(A_F,Y_T) 0.060 fF" "C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.240 fF"
} {
    case "symmetry: the worst of several balanced nets is the larger difference, $order" {
        set data [balance_cell "" $changes [balance_line "*.BALANCE A_T:A_F Y_T VPC"]]
        lassign [expr {$order eq "larger first" ? [list Y_T $first] : [list VPC $last]}] net worst
        expect_equal [zu::symmetry::balance_summary $data [lindex [dict get $data balance] 0]] \
            "zu_xor A_T:A_F balance worst 0.040 fF: $worst"
        symmetry_refusal "zu_xor A_T:A_F balance outside 0.030 fF to $net: $worst" {
            zu::symmetry::check $data 0.05 {} "" 0.03
        }
        symmetry_refusal "zu_xor A_T:A_F balance outside 0.010 fF to Y_T: $first\nzu_xor A_T:A_F balance outside 0.010 fF to VPC: $last" {
            zu::symmetry::check $data 0.05 {} "" 0.01
        }
    }
}

# C_T:C_F stands for a second self-mapped pair, as a sum cell has, and is joined to VPC only.
foreach {order extra worst value message} {
    "C larger" "Cx0 C_T VPC 0.20f\nCx1 C_F VPC 0.29f" 0.090 0.290
        "zu_xor A_T:A_F balance outside 0.050 fF to VPC: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.260 fF\nzu_xor C_T:C_F balance outside 0.050 fF to VPC: C(C_T,VPC) 0.200 fF, C(C_F,VPC) 0.290 fF"
    "A larger" "Cx0 C_T VPC 0.20f\nCx1 C_F VPC 0.23f" 0.030 0.230
        "zu_xor A_T:A_F balance outside 0.050 fF to VPC: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.260 fF"
} {
    case "symmetry: two *.BALANCE lines keep their own differences, $order" {
        set cdl [balance_line "*.BALANCE A_T:A_F Y_T Y_F VPC\n*.BALANCE C_T:C_F VPC"]
        set data [balance_cell $extra {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.26f"} $cdl]
        expect_equal [lmap entry [dict get $data balance] {zu::symmetry::balance_summary $data $entry}] [list \
            "zu_xor A_T:A_F balance worst 0.060 fF: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.260 fF" \
            "zu_xor C_T:C_F balance worst $worst fF: C(C_T,VPC) 0.200 fF, C(C_F,VPC) $value fF"]
        symmetry_refusal $message { zu::symmetry::check $data 0.05 {} "" 0.05 }
        expect_equal [zu::symmetry::check $data 0.05 {} "" 0.10] \
            "zu_xor symmetric within 0.050 fF, balanced within 0.100 fF (A_T:A_F C_T:C_F)"
    }
}

case "symmetry: a balanced pair that no capacitor joins to its nets has a worst difference of zero" {
    set data [balance_cell "" {} [balance_line "*.BALANCE A_T:A_F VSS B_T B_F"]]
    expect_equal [zu::symmetry::balance_summary $data [lindex [dict get $data balance] 0]] \
        "zu_xor A_T:A_F balance worst 0.000 fF: no capacitor joins A_T or A_F to VSS, B_T or B_F"
    expect_equal [zu::symmetry::check $data 0.05 {} "" 0] "zu_xor symmetric within 0.050 fF, balanced within 0.000 fF (A_T:A_F)"
    set data [balance_cell "" {} [balance_line "*.BALANCE A_T:A_F VSS"]]
    expect_equal [zu::symmetry::balance_summary $data [lindex [dict get $data balance] 0]] \
        "zu_xor A_T:A_F balance worst 0.000 fF: no capacitor joins A_T or A_F to VSS"
}

case "symmetry: a *.BALANCE line without a balance tolerance fails" {
    symmetry_refusal "zu_xor: CDL line 4 balances A_T:A_F, but no balance tolerance is given (-balance-tolerance FF)" {
        zu::symmetry::check [balance_cell] 0.05
    }
    symmetry_refusal "zu_xor: CDL line 4 balances A_T:A_F, but no balance tolerance is given (-balance-tolerance FF)" {
        zu::symmetry::check [balance_cell] 0.05 $symmetry_quiet 0.20
    }
}

case "symmetry: a balance tolerance on a cell without a *.BALANCE line changes nothing" {
    expect_equal [zu::symmetry::check [symmetry_cell] 0.05 {} "" 0.05] "zu_x symmetric within 0.050 fF"
    expect_equal [zu::symmetry::check [symmetry_cell] 0.05 $symmetry_quiet 0.20 0.05] \
        "zu_x symmetric within 0.050 fF (moving) and 0.200 fF (quiet)"
}

foreach {label tolerance message} {
    "a balance tolerance with a unit"  0.05fF "zu_xor: balance tolerance '0.05fF' is not a capacitance in fF"
    "a negative balance tolerance"     -0.05  "zu_xor: balance tolerance '-0.05' is negative"
    "a balance tolerance that is NaN"  NaN    "zu_xor: balance tolerance 'NaN' is not a capacitance in fF"
} {
    case "symmetry: $label fails" {
        symmetry_refusal $message { zu::symmetry::check [balance_cell] 0.05 {} "" $tolerance }
    }
}

# The form of the line is given in the refusals of a line that cannot be read.
set balance_form "(the line reads *.BALANCE T:F NET ...)"
foreach {label line message} {
    "a *.BALANCE line that names no pair"     "*.BALANCE"                 "zu_xor: CDL line 4: the *.BALANCE line names no pair $balance_form"
    "a *.BALANCE pair without a colon"        "*.BALANCE A_T Y_T"         "zu_xor: CDL line 4: cannot read the *.BALANCE pair 'A_T' $balance_form"
    "a *.BALANCE pair with two colons"        "*.BALANCE A_T:A_F:Y_T VPC" "zu_xor: CDL line 4: cannot read the *.BALANCE pair 'A_T:A_F:Y_T' $balance_form"
    "a *.BALANCE pair with an empty net"      "*.BALANCE A_T: Y_T"        "zu_xor: CDL line 4: cannot read the *.BALANCE pair 'A_T:' $balance_form"
    "a *.BALANCE pair with no net list"       "*.BALANCE A_T:A_F"         "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_F is held against no net $balance_form"
    "a *.balance line in lower case"          "*.balance A_T:A_F"         "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_F is held against no net $balance_form"
    "a second pair on a *.BALANCE line"       "*.BALANCE A_T:A_F Y_T:Y_F" "zu_xor: CDL line 4: cannot read the net 'Y_T:Y_F' of the *.BALANCE pair A_T:A_F $balance_form"
    "a *.BALANCE net that begins with a colon" "*.BALANCE A_T:A_F Y_T :VPC" "zu_xor: CDL line 4: cannot read the net ':VPC' of the *.BALANCE pair A_T:A_F $balance_form"
    "a *.BALANCE pair of one net"             "*.BALANCE A_T:A_T Y_T"     "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_T names net A_T twice"
    "a *.BALANCE pair held against its own net" "*.BALANCE A_T:A_F Y_T A_F" "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_F is held against its own net A_F"
    "a *.BALANCE net named twice"             "*.BALANCE A_T:A_F Y_T VPC Y_T" "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_F is held against Y_T twice"
    "a net in two *.BALANCE pairs"            "*.BALANCE A_T:A_F Y_T\n*.BALANCE A_F:A_T VPC" "zu_xor: CDL line 5: net A_F is also in the *.BALANCE pair of line 4"
    "a *.BALANCE pair net not in the netlist" "*.BALANCE A_T:A_X Y_T"     "zu_xor: CDL line 4: net A_X of the *.BALANCE pair A_T:A_X is not in the netlist"
    "a *.BALANCE pair moved by the permutation" "*.BALANCE B_T:B_F Y_T"   "zu_xor: CDL line 4: net B_T of the *.BALANCE pair B_T:B_F is moved by the *.SYMMETRY permutation, in the pair B_T:B_F"
    "a *.BALANCE pair half moved by the permutation" "*.BALANCE A_T:nf Y_T" "zu_xor: CDL line 4: net nf of the *.BALANCE pair A_T:nf is moved by the *.SYMMETRY permutation, in the pair nt:nf"
    "a *.BALANCE net not in the netlist"      "*.BALANCE A_T:A_F Y_T Y_X" "zu_xor: CDL line 4: the *.BALANCE pair A_T:A_F is held against net Y_X, which is not in the netlist"
} {
    case "symmetry: $label fails" {
        symmetry_refusal [subst -nocommands -nobackslashes $message] { balance_cell "" {} [balance_line $line] }
    }
}

case "symmetry: the *.BALANCE lines of a CDL are read in order" {
    expect_equal [zu::symmetry::read_balance "*.SYMMETRY Y_T:Y_F\n*.BALANCE A_T:A_F Y_T VPC\n*\n*.BALANCE C_T:C_F VPC" zu_x] \
        {{line 2 pair {A_T A_F} nets {Y_T VPC}} {line 4 pair {C_T C_F} nets VPC}}
    expect_equal [zu::symmetry::read_balance "*.SYMMETRY Y_T:Y_F\n* .BALANCE A_T:A_F\n*.BALANCED A_T:A_F" zu_x] {}
}

# FILES AND COMMAND LINE

case "symmetry: a missing netlist fails" {
    set path [file join $here cases zu_missing.spice]
    symmetry_refusal "zu_x: no extracted netlist $path" { zu::symmetry::load zu_x $path $symmetry_cdl }
}

case "symmetry: a missing CDL fails" {
    set path [file join $here cases zu_missing.cdl]
    symmetry_refusal "zu_x: no CDL file $path" { zu::symmetry::load zu_x $symmetry_spice $path }
}

case "symmetry: the script without a tolerance fails" {
    expect_equal [symmetry_run zu_pbuf] [list 1 $symmetry_usage]
}

case "symmetry: the script fails on a cell that has no netlist" {
    expect_equal [symmetry_run -tolerance 0.05 zu_missing] \
        [list 1 "zu_missing: no extracted netlist [file join $root build extracted zu_missing.spice]"]
}

# BALANCE ON THE COMMAND LINE

case "symmetry: the command line is read with a balance tolerance" {
    expect_equal [zu::symmetry::options {-tolerance 0.05 -balance-tolerance 0.07 zu_nxor2}] \
        {tolerance 0.05 quiet {} quiet_tolerance {} balance_tolerance 0.07 cells zu_nxor2}
}

foreach {label words message} {
    "a -balance-tolerance in fF"      {-tolerance 0.05 -balance-tolerance 0.05fF zu_pbuf} "balance tolerance '0.05fF' is not a capacitance in fF"
    "a negative -balance-tolerance"   {-tolerance 0.05 -balance-tolerance -0.05 zu_pbuf}  "balance tolerance '-0.05' is negative"
    "-balance-tolerance given twice"  {-tolerance 0.05 -balance-tolerance 0.05 -balance-tolerance 0.1 zu_pbuf} "option -balance-tolerance is given twice"
    "-balance-tolerance without a value" {-tolerance 0.05 -balance-tolerance} "option -balance-tolerance has no value"
} {
    case "symmetry: the script with $label fails" {
        expect_equal [symmetry_run {*}$words] [list 1 $message]
    }
}

case "symmetry: the script prints the balance of a self-mapped pair after the pairs of the permutation" {
    set netlist [symmetry_edit $balance_base {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.23f"}]
    expect_equal [symmetry_run_files zu_xor $netlist $balance_lines -tolerance 0.05 -balance-tolerance 0.05] [list 0 [join {
        "zu_xor Y_T:Y_F worst 0.000 fF: C(Y_T,A_T) 0.040 fF, image C(Y_F,A_T) 0.040 fF"
        "zu_xor B_T:B_F worst 0.000 fF: C(B_T,nsrc) 0.110 fF, image C(B_F,nsrc) 0.110 fF"
        "zu_xor nt:nf worst 0.000 fF: C(nt,A_T) 0.090 fF, image C(nf,A_T) 0.090 fF"
        "zu_xor nbt:nbf worst 0.000 fF: C(nbt,nsrc) 0.050 fF, image C(nbf,nsrc) 0.050 fF"
        "zu_xor A_T:A_F balance worst 0.030 fF: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.230 fF"
        "zu_xor symmetric within 0.050 fF, balanced within 0.050 fF (A_T:A_F)"
    } \n]]
}

case "symmetry: the script fails an unbalanced pair" {
    set netlist [symmetry_edit $balance_base {"Cw1 A_F VPC 0.2f" "Cw1 A_F VPC 0.23f"}]
    expect_equal [symmetry_run_files zu_xor $netlist $balance_lines -tolerance 0.05 -balance-tolerance 0.02] [list 1 [join {
        "zu_xor Y_T:Y_F worst 0.000 fF: C(Y_T,A_T) 0.040 fF, image C(Y_F,A_T) 0.040 fF"
        "zu_xor B_T:B_F worst 0.000 fF: C(B_T,nsrc) 0.110 fF, image C(B_F,nsrc) 0.110 fF"
        "zu_xor nt:nf worst 0.000 fF: C(nt,A_T) 0.090 fF, image C(nf,A_T) 0.090 fF"
        "zu_xor nbt:nbf worst 0.000 fF: C(nbt,nsrc) 0.050 fF, image C(nbf,nsrc) 0.050 fF"
        "zu_xor A_T:A_F balance worst 0.030 fF: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.230 fF"
        "zu_xor A_T:A_F balance outside 0.020 fF to VPC: C(A_T,VPC) 0.200 fF, C(A_F,VPC) 0.230 fF"
    } \n]]
}

case "symmetry: the script without a balance tolerance fails a *.BALANCE line before it prints a pair" {
    expect_equal [symmetry_run_files zu_xor $balance_base $balance_lines -tolerance 0.05] \
        [list 1 "zu_xor: CDL line 4 balances A_T:A_F, but no balance tolerance is given (-balance-tolerance FF)"]
}

case "symmetry: the script with a balance tolerance checks a cell without a *.BALANCE line as before" {
    expect_equal [symmetry_run_cell $symmetry_base -tolerance 0.05 -balance-tolerance 0.05] [list 0 [join {
        "zu_x Y_T:Y_F worst 0.000 fF: C(Y_T,VPC) 0.300 fF, image C(Y_F,VPC) 0.300 fF"
        "zu_x A_T:A_F worst 0.000 fF: C(A_T,VPC) 0.094 fF, image C(A_F,VPC) 0.094 fF"
        "zu_x nt:nf worst 0.000 fF: C(nt,A_F) 0.094 fF, image C(nf,A_T) 0.094 fF"
        "zu_x symmetric within 0.050 fF"
    } \n]]
}
