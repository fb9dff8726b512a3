set library [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells lib]
source [file join $library template.tcl]
source [file join $library cdl.tcl]
source [file join $library symmetry.tcl]

namespace eval zu::sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable generator benches/sizing/decks.tcl
    variable bits {1 0 0 1 1 0 1 0 0 0 1 1 1 0}
    variable flush 2                    ;# leading bits that are never judged
    variable chain_cells {zu_nbuf zu_pbuf zu_nbuf zu_pbuf zu_nbuf zu_pbuf}
    variable depth 3                    ;# series devices on each stack branch
    variable long_stages 16             ;# judged stages of the long chain
    variable steady 4                   ;# last stages of the steady-state margin
    variable energy_window {10 12}      ;# first period and periods of the energy measures
    variable load_models {nmos {sg13_lv_nmos VSS} pmos {sg13_lv_pmos VDD}}
    variable load_variants {
        none        {zu_pbuf none zu_nbuf none}
        planned     {zu_pbuf {nmos 0.50 0.48} zu_nbuf {pmos 0.50 0.48}}
        swapped     {zu_pbuf {pmos 0.50 0.48} zu_nbuf {nmos 0.50 0.48}}
    }
    variable logic_cells {zu_pbuf zu_nbuf zu_nxor2 zu_pmaj3}
    variable threshold 0.40             ;# least swing of a right bit, V
    variable gate_stages 4              ;# judged stages of the gate chain

    # Class 1: route to VSS on each rail, between the rails, from Y_T to VPC and from Y_T
    # to a rail of another pair of the same phase, in fF, and the number of load inputs.
    variable class1 {route 4 pair 0.5 vpc 0.2 phase 0.3 loads 2}
    variable history_order 4            ;# every history of this many bits is judged
    # The heaviest input of each phase in the extracted cells, which loads an output of the
    # other phase. The load cell's other inputs carry data of their own, as in a block.
    variable class_loads {
        p {cell zu_nxor2 input A}
        n {cell zu_pmaj3 input C}
    }
    # Ideal dual-rail data: both rails at the diode level, the rail of the bit following VPC
    # beyond it, each through a resistor.
    variable data_source {level 0.45 resistance 2k}
    # The corners of the class decks: deck suffix, title, vdd, period, model section, temperature
    # and the largest time step, a thousandth of the period.
    variable class_corners {
        typ_200  {"typ_1p20V_25C at 200 MHz" 1.2 5n mos_tt 25 5p}
        slow_100 {"slow_1p08V_125C at 100 MHz" 1.08 10n mos_ss 125 10p}
    }
    # The class-1 pipeline: zu_pmaj3 at even stages and zu_nxor2 at odd ones, the chain entering
    # the input named for each cell and every other input coming from a buffer of its own.
    # Stage 0 is not judged, and the stage after the last one is only a load.
    variable pipeline {
        stages 16
        cells {zu_pmaj3 zu_nxor2}
        chain {zu_pmaj3 B zu_nxor2 A}
        sides {zu_pmaj3 zu_nbuf zu_nxor2 zu_pbuf}
        bits {0 0 0 1 0 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 1 1 0 0 1 0 1 1 0 0 0 1 0 1 1 1 0 1}
    }
    # Strong-inversion gate capacitance per um2, from the C-V bench (3.257 fF at W 0.50 um, L 0.48 um).
    variable gate_capacitance 13.57

    # Each vector gives the inputs in port order, and the first $flush of them are not judged.
    # The judged vectors of zu_nxor2 follow every vector with every vector, and those of
    # zu_pmaj3 follow every output value with every vector. The histories of the class
    # chains keep that rule and also give each input every 4-bit history.
    variable gates {
        zu_nxor2 {
            stage 2 inputs {A B} function parity follows vector
            vectors {11 10 00 01 00 10 00 00 11 01 11 10 10 01 01 10 11 11 00}
            histories {11 10 01 01 10 00 11 11 01 11 00 01 00 00 10 10 11 10 01}
        }
        zu_pmaj3 {
            stage 3 inputs {A B C} function majority follows value
            vectors {011 110 000 001 000 010 011 001 101 100 110 010 100 111 011 111 101 110 000}
            histories {011 110 110 100 010 101 000 000 001 011 111 101 010 111 110 011 001 100 010 100 110 110 110}
        }
    }
}

# CELL NETLIST

# The kit's devices are subcircuits, so every CDL device becomes an X instance.
proc zu::sizing::device_line {name drain gate source bulk model parameters} {
    return [join [concat X$name $drain $gate $source $bulk $model $parameters] " "]
}

# A size in um as the CDL writes it (500.00n, 1.00u).
proc zu::sizing::cdl_size {microns} {
    if {![string is double -strict $microns] || $microns <= 0} {
        error "load device size '$microns' is not a positive number of um"
    }
    if {$microns >= 1} {
        return [format %.2fu $microns]
    }
    return [format %.2fn [expr {$microns * 1e3}]]
}

# The devices of one cell with its load devices MC1 and MC2 given as {type w l} in um, or none to drop them.
# Each keeps its gate rail and has drain, source and bulk on the supply of its type.
proc zu::sizing::replace_loads {cell devices load} {
    variable load_models
    set kept {}
    set found {}
    foreach device $devices {
        lassign $device name - gate
        if {$name ni {MC1 MC2}} {
            lappend kept $device
            continue
        }
        lappend found $name
        if {$load eq "none"} {
            continue
        }
        if {[llength $load] != 3} {
            error "load device of $cell is '$load', expected none or {type w l}"
        }
        lassign $load type w l
        if {![dict exists $load_models $type]} {
            error "load device of $cell has the type '$type', expected nmos or pmos"
        }
        lassign [dict get $load_models $type] model rail
        lappend kept [list $name $rail $gate $rail $rail $model [list m=1 w=[cdl_size $w] l=[cdl_size $l] ng=1]]
    }
    if {[lsort $found] ne {MC1 MC2}} {
        error "$cell has the load devices '[join $found { }]', expected MC1 and MC2"
    }
    return $kept
}

# Every logic cell as in the CDL, or the two buffers with the load devices of a study variant (see load_variants).
proc zu::sizing::cell_netlist {{variant ""}} {
    variable root
    variable generator
    variable load_variants
    variable logic_cells
    set cells $logic_cells
    if {$variant ne ""} {
        if {![dict exists $load_variants $variant]} {
            error "no load variant '$variant', expected one of [join [dict keys $load_variants] {, }]"
        }
        set cells {zu_pbuf zu_nbuf}
    }
    set files {}
    foreach cell $cells {
        lappend files cells/$cell.cdl
    }
    set source "from [join [lrange $files 0 end-1] {, }] and [lindex $files end]"
    if {$variant ne ""} {
        append source " with the load devices MC1 and MC2 of the variant $variant"
    }
    set lines [list "* Written by $generator $source. Do not edit."]
    foreach cell $cells {
        lassign [zu::cdl::read [file join $root cells $cell.cdl] $cell] ports devices
        if {$variant ne ""} {
            set devices [replace_loads $cell $devices [dict get $load_variants $variant $cell]]
        }
        lappend lines ".SUBCKT $cell $ports"
        foreach device $devices {
            lappend lines [device_line {*}$device]
        }
        lappend lines .ENDS
    }
    return [join $lines \n]\n
}

# DECK PIECES

proc zu::sizing::nest {function names} {
    set expression [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set expression "$function\($expression,$name\)"
    }
    return $expression
}

proc zu::sizing::pwl {source node bits true} {
    set points {}
    set previous ""
    set k 0
    foreach bit $bits {
        set level [expr {($bit == $true) ? "{vdd}" : "0"}]
        if {$previous eq ""} {
            lappend points "0 $level"
        } elseif {$level ne $previous} {
            lappend points "{$k*per} $previous {$k*per+edge} $level"
        }
        set previous $level
        incr k
    }
    return "$source $node vss PWL([join $points " "])"
}

proc zu::sizing::supplies {} {
    return {* SUPPLIES AND POWER CLOCK
VDD vdd 0 {vdd}
VSS vss 0 0
VPC vpc 0 SIN({vdd/2} {-vdd/2} {1/per} 0 0 90)
VBP vbp 0 {vdd-vbp_drop}
VBN vbn 0 {vbn}}
}

proc zu::sizing::pattern {bits} {
    return [join [list \
        "* INPUT PATTERN $bits" \
        "* The pattern changes at the VPC troughs, where the N driver is not evaluating." \
        [pwl VAT in_t $bits 1] \
        [pwl VAF in_f $bits 0]] \n]
}

# Time of the sampling point of bit k at stage s, in periods.
proc zu::sizing::sample_time {stage k} {
    return [format %g [expr {$k + 1 + $stage / 2.0}]]
}

# Swing and margin measures of one output, named with the given suffix.
# A margin name ends in the input vector of bit k when vectors are given (margin3_05_101).
proc zu::sizing::margins {bits flush node stage suffix {vectors {}}} {
    set lines {}
    set names {}
    for {set k $flush} {$k < [llength $bits]} {incr k} {
        set tag [format %s_%02d $suffix $k]
        lappend lines ".meas tran swing$tag find v($node) at={[sample_time $stage $k]*per}"
    }
    for {set k $flush} {$k < [llength $bits]} {incr k} {
        set tag [format %s_%02d $suffix $k]
        set name margin$tag[expr {[llength $vectors] ? "_[lindex $vectors $k]" : ""}]
        set sign [expr {[lindex $bits $k] ? "" : "-"}]
        lappend lines ".meas tran $name param='${sign}swing$tag'"
        lappend names $name
    }
    return [list $lines $names]
}

# Levels are grouped by gate type because P and N rails sit at different levels.
proc zu::sizing::levels {bits cells first} {
    variable flush
    set lines [list "* SAMPLED LEVELS"]
    set groups [dict create]
    set s $first
    foreach cell $cells {
        set type [expr {$cell eq "zu_pbuf" ? "p" : "n"}]
        for {set k $flush} {$k < [llength $bits]} {incr k} {
            set tag [format %d_%02d $s $k]
            lassign [expr {[lindex $bits $k] ? {t f} : {f t}}] high low
            set at "at={[sample_time $s $k]*per}"
            lappend lines ".meas tran high$tag find v(s${s}_$high) $at" ".meas tran low$tag find v(s${s}_$low) $at"
            dict lappend groups ${type}_high high$tag
            dict lappend groups ${type}_low low$tag
        }
        incr s
    }
    foreach type {p n} {
        foreach rail {low high} {
            set names [dict get $groups ${type}_$rail]
            lappend lines ".meas tran level_${type}_${rail}_min param='[nest min $names]'"
            lappend lines ".meas tran level_${type}_${rail}_max param='[nest max $names]'"
        }
    }
    return $lines
}

# CHAIN DECK

proc zu::sizing::chain_inc {{bits ""}} {
    variable generator
    variable flush
    variable chain_cells
    if {$bits eq ""} {
        set bits $zu::sizing::bits
    }
    set last [expr {[llength $chain_cells] - 1}]
    set lines [list "* Written by $generator. Do not edit." [supplies] "" [pattern $bits] ""]

    lappend lines "* DRIVER" "X0 in_t in_f s0_t s0_f vdd vss vpc vbp vbn [lindex $chain_cells 0]" ""
    lappend lines "* CHAIN WITH A FAN-OUT OF TWO"
    for {set s 1} {$s <= $last} {incr s} {
        set cell [lindex $chain_cells $s]
        set previous s[expr {$s - 1}]
        set output [expr {$s < $last ? "s$s" : "end"}]
        lappend lines "X$s ${previous}_t ${previous}_f ${output}_t ${output}_f vdd vss vpc vbp vbn $cell"
        lappend lines "XL$s ${previous}_t ${previous}_f side${s}_t side${s}_f vdd vss vpc vbp vbn $cell"
    }
    lappend lines ""

    lappend lines "* WIRING AND TERMINAL LOADS"
    for {set s 0} {$s < $last} {incr s} {
        lappend lines "CW${s}T s${s}_t vss {c_wire}" "CW${s}F s${s}_f vss {c_wire}"
    }
    for {set s 1} {$s <= $last} {incr s} {
        lappend lines "CL${s}T side${s}_t vss {c_term}" "CL${s}F side${s}_f vss {c_term}"
    }
    lappend lines "CL[expr {$last + 1}]T end_t vss {c_term}" "CL[expr {$last + 1}]F end_f vss {c_term}" ""

    lappend lines "* DIFFERENTIAL OUTPUTS"
    for {set s 0} {$s < $last} {incr s} {
        lappend lines "ED$s d$s vss s${s}_t s${s}_f 1"
    }
    lappend lines ""

    lappend lines "* SWING AT EACH SAMPLING POINT"
    lappend lines "* Stage s holds bit k at t = (k + 1 + s/2) T. A margin is the swing signed by the expected bit."
    for {set s 0} {$s < $last} {incr s} {
        lassign [margins $bits $flush d$s $s $s] measures names
        lappend lines {*}$measures ".meas tran least$s param='[nest min $names]'"
    }
    lappend lines ""

    lappend lines {*}[levels $bits [lrange $chain_cells 1 end-1] 1] ""

    # Precharge is read at the trough of period 10, or at the last trough of a shorter pattern.
    lappend lines "* PRECHARGE LEVELS"
    set trough [expr {[llength $bits] < 11 ? [llength $bits] - 1 : 10}]
    lappend lines ".meas tran precharge_p_t find v(s1_t) at={$trough*per}"
    lappend lines ".meas tran precharge_p_f find v(s1_f) at={$trough*per}"
    lappend lines ".meas tran precharge_p param='(precharge_p_t+precharge_p_f)/2'"
    lappend lines ".meas tran precharge_n_t find v(s2_t) at={$trough.5*per}"
    lappend lines ".meas tran precharge_n_f find v(s2_f) at={$trough.5*per}"
    lappend lines ".meas tran precharge_n param='(precharge_n_t+precharge_n_f)/2'"
    lappend lines ""

    set judged {}
    for {set s 1} {$s < $last} {incr s} {
        lappend judged least$s
    }
    lappend lines "* LEAST MARGIN" "* Stage 0 is the driver and is not judged."
    lappend lines ".meas tran least param='[nest min $judged]'"
    return [join $lines \n]\n
}

# LONG CHAIN DECK

proc zu::sizing::long_cell {stage} {
    return [expr {$stage % 2 ? "zu_pbuf" : "zu_nbuf"}]
}

# The steady-state stages draw their supplies, and their outputs their route to VPC, through the branch of the energy measures.
proc zu::sizing::measured_stage {stage} {
    variable long_stages
    variable steady
    return [expr {$stage > $long_stages - $steady && $stage <= $long_stages}]
}

proc zu::sizing::long_supplies {stage} {
    if {[measured_stage $stage]} {
        return "vdd_e vss vpc_e vbp_e vbn_e"
    }
    return "vdd vss vpc vbp vbn"
}

# ENERGY MEASURES

# Each measure integrates v * i of one zero-volt branch source, the power that the supply delivers to the
# gates behind it, so energy returned to VPC counts negative. Divided by gates and periods.
proc zu::sizing::energy_measures {gates first periods} {
    if {![string is integer -strict $gates] || $gates < 1 || ![string is integer -strict $periods] || $periods < 1} {
        error "energy measures need whole numbers of gates and periods, got $gates and $periods"
    }
    set from "{$first*per}"
    set to "{[expr {$first + $periods}]*per}"
    set lines [list "* ENERGY PER GATE AND CYCLE" "* The measured gates draw every supply through its own zero-volt source."]
    foreach node {vdd vpc vbp vbn} {
        lappend lines "[string toupper $node]E $node ${node}_e 0"
    }
    foreach node {vdd vpc vbp vbn} {
        set source ${node}e
        lappend lines ".meas tran energy_$node integ par('v(${node}_e)*i($source)/[expr {$gates * $periods}]') from=$from to=$to"
    }
    return $lines
}

# The first extra load of a stage keeps the plain name (side5), so the fan-out-two deck is unchanged.
proc zu::sizing::side_name {stage extra} {
    return [expr {$extra == 1 ? "side$stage" : "side${stage}_$extra"}]
}

proc zu::sizing::check_fanout {fanout} {
    if {![string is integer -strict $fanout] || $fanout < 1 || $fanout > 4} {
        error "the long chain has a fan-out of 1 to 4, not $fanout"
    }
}

# Every output of the long chain and the cell that drives it, in deck order.
proc zu::sizing::long_outputs {fanout} {
    variable long_stages
    check_fanout $fanout
    set outputs [list s0 [long_cell 0]]
    for {set s 1} {$s <= $long_stages + 1} {incr s} {
        set cell [long_cell $s]
        lappend outputs [expr {$s <= $long_stages ? "s$s" : "end"}] $cell
        for {set extra 1} {$extra < $fanout} {incr extra} {
            lappend outputs [side_name $s $extra] $cell
        }
    }
    return $outputs
}

# Swing, level, energy and least-margin measures of a long chain on the given bits.
proc zu::sizing::long_measures {bits} {
    variable flush
    variable long_stages
    variable steady
    variable energy_window
    set last $long_stages
    set lines {}
    lappend lines "* DIFFERENTIAL OUTPUTS"
    for {set s 0} {$s <= $last} {incr s} {
        lappend lines "ED$s d$s vss s${s}_t s${s}_f 1"
    }
    lappend lines ""

    lappend lines "* SWING AT EACH SAMPLING POINT"
    lappend lines "* Stage s holds bit k at t = (k + 1 + s/2) T. A margin is the swing signed by the expected bit."
    for {set s 0} {$s <= $last} {incr s} {
        lassign [margins $bits $flush d$s $s $s] measures names
        lappend lines {*}$measures ".meas tran least$s param='[nest min $names]'"
    }
    lappend lines ""

    set cells {}
    for {set s [expr {$last - $steady + 1}]} {$s <= $last} {incr s} {
        lappend cells [long_cell $s]
    }
    lappend lines {*}[levels $bits $cells [expr {$last - $steady + 1}]] ""

    set judged {}
    set tail {}
    for {set s 1} {$s <= $last} {incr s} {
        lappend judged least$s
        if {$s > $last - $steady} {
            lappend tail least$s
        }
    }
    lassign $energy_window first periods
    lappend lines {*}[energy_measures $steady $first $periods] ""

    lappend lines "* LEAST MARGIN" "* Stage 0 is the driver and is not judged. The steady-state margin is the least of the last stages."
    lappend lines ".meas tran least param='[nest min $judged]'"
    lappend lines ".meas tran steady param='[nest min $tail]'"
    return $lines
}

proc zu::sizing::long_inc {fanout {bits ""}} {
    variable generator
    variable long_stages
    if {$bits eq ""} {
        set bits $zu::sizing::bits
    }
    check_fanout $fanout
    set last $long_stages
    set lines [list "* Written by $generator. Do not edit." [supplies] "" [pattern $bits] ""]

    lappend lines "* DRIVER" "X0 in_t in_f s0_t s0_f vdd vss vpc vbp vbn [long_cell 0]" ""
    lappend lines "* CHAIN WITH A FAN-OUT OF $fanout"
    for {set s 1} {$s <= $last + 1} {incr s} {
        set cell [long_cell $s]
        set previous s[expr {$s - 1}]
        set output [expr {$s <= $last ? "s$s" : "end"}]
        lappend lines "X$s ${previous}_t ${previous}_f ${output}_t ${output}_f [long_supplies $s] $cell"
        for {set extra 1} {$extra < $fanout} {incr extra} {
            set side [side_name $s $extra]
            set instance [expr {$extra == 1 ? "XL$s" : "XL${s}_$extra"}]
            lappend lines "$instance ${previous}_t ${previous}_f ${side}_t ${side}_f vdd vss vpc vbp vbn $cell"
        }
    }
    lappend lines ""

    lappend lines "* ROUTE LOAD ON EVERY OUTPUT RAIL"
    foreach output [dict keys [long_outputs $fanout]] {
        set upper [string toupper $output]
        set clock [expr {[regexp {^s(\d+)$} $output -> stage] && [measured_stage $stage] ? "vpc_e" : "vpc"}]
        foreach rail {t f} {
            set name $upper[string toupper $rail]
            lappend lines "CG$name ${output}_$rail vss {c_ground}" "CV$name ${output}_$rail $clock {c_vpc}"
        }
    }
    lappend lines ""

    lappend lines {*}[long_measures $bits]
    return [join $lines \n]\n
}

# LOAD DEVICES AT DECK LEVEL

proc zu::sizing::is_load_device {drain gate source bulk} {
    return [expr {$gate in {Y_T Y_F} && $drain in {VDD VSS} && $source eq $drain && $bulk eq $drain}]
}

# Load devices found in one subcircuit of an extracted netlist (X lines: drain, gate, source, bulk, model).
proc zu::sizing::drawn_loads {text cell} {
    set inside 0
    set found 0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cell}]
                incr found $inside
            }
            .ends {
                set inside 0
            }
            default {
                if {$inside && [string match -nocase X* [lindex $words 0]] && [llength $words] >= 6} {
                    incr count [is_load_device {*}[lrange $words 1 4]]
                }
            }
        }
    }
    if {!$found} {
        error "the extracted netlist has no subcircuit $cell"
    }
    return $count
}

# An extracted netlist without its load devices, for the energy of the gate before the load.
# Each of the two buffers must lose at least one device on each rail.
proc zu::sizing::unloaded {text} {
    set lines {}
    set cell ""
    set removed [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt { set cell [lindex $words 1] }
            .ends { set cell "" }
            default {
                if {$cell ne "" && [string match -nocase X* [lindex $words 0]] && [llength $words] >= 6
                        && [is_load_device {*}[lrange $words 1 4]]} {
                    dict incr removed "$cell [lindex $words 2]"
                    continue
                }
            }
        }
        lappend lines $line
    }
    foreach cell {zu_pbuf zu_nbuf} {
        foreach rail {Y_T Y_F} {
            if {![dict exists $removed "$cell $rail"]} {
                error "$cell has no load device on $rail in the extracted netlist"
            }
        }
    }
    return [join $lines \n]
}

# SCALED WIDTHS
# A sizing study scales the widths of an extracted netlist by part and keeps its parasitics,
# which shows the direction of a re-size before it is drawn.

# The part of an extracted transistor by its terminals: load (gate on a rail, the rest on one
# supply), source (gate on a bias or VPC, the current source and its cascode), tree (gate on an
# input), or core (gate on a rail: pair, switch and diode).
proc zu::sizing::part {drain gate source} {
    if {$drain in {VDD VSS} && $source eq $drain} {
        return load
    }
    if {$gate in {VBP VBN VPC}} {
        return source
    }
    if {[regexp {^Y_[TF]$} $gate]} {
        return core
    }
    return tree
}

# factors: a list of CELL.PART=FACTOR or PHASE.PART=FACTOR (p or n), PART one of core, tree,
# load, source or all. The most specific entry wins, and a device with none keeps its width.
proc zu::sizing::read_factors {words} {
    set factors [dict create]
    foreach word $words {
        if {![regexp {^(zu_\w+|p|n)\.(core|tree|load|source|all)=([0-9.]+)$} $word -> who what factor]
                || ![string is double -strict $factor] || $factor <= 0} {
            error "cannot read the width factor '$word', expected CELL.PART=FACTOR or p.PART=FACTOR with PART core, tree, load, source or all"
        }
        dict set factors $who.$what $factor
    }
    return $factors
}

proc zu::sizing::factor {factors cell part} {
    set phase [string index $cell 3]
    foreach key [list $cell.$part $cell.all $phase.$part $phase.all] {
        if {[dict exists $factors $key]} {
            return [dict get $factors $key]
        }
    }
    return 1.0
}

# The extracted netlist with every transistor's width, junction areas and perimeters scaled.
# A junction keeps its length along the channel, so its perimeter grows by twice the added width.
proc zu::sizing::scaled {text words} {
    set factors [read_factors $words]
    set lines {}
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            set cell [lindex $words 1]
        }
        if {![string match -nocase X* [lindex $words 0]] || [llength $words] < 6} {
            lappend lines $line
            continue
        }
        lassign $words name drain gate source bulk model
        set k [factor $factors $cell [part $drain $gate $source]]
        set parameters {}
        set w ""
        foreach word [lrange $words 6 end] {
            if {[regexp {^w=(\S+)$} $word -> value]} {
                set w [zu::symmetry::number $value]
            }
        }
        if {$w eq ""} {
            error "line $number: $name has no width"
        }
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                error "line $number: cannot read '$word' of $name"
            }
            switch -- $key {
                w { set word [format "w=%gu" [expr {$w * $k * 1e6}]] }
                ad - as { set word [format "%s=%gp" $key [expr {[zu::symmetry::number $value] * $k * 1e12}]] }
                pd - ps {
                    set perimeter [zu::symmetry::number $value]
                    if {$perimeter > 0} {
                        set perimeter [expr {$perimeter + 2 * ($k - 1) * $w}]
                    }
                    set word [format "%s=%gu" $key [expr {$perimeter * 1e6}]]
                }
            }
            lappend parameters $word
        }
        lappend lines [join [concat [lrange $words 0 5] $parameters]]
    }
    return [join $lines \n]
}

# PLANTED ASYMMETRY

# One-sided capacitance from every true rail of the chain to VPC and to VSS, for the tolerance of the symmetry check.
proc zu::sizing::long_skew_inc {fanout} {
    variable generator
    set lines [list "* Written by $generator. Do not edit." "* ONE-SIDED CAPACITANCE ON EVERY TRUE RAIL"]
    foreach output [dict keys [long_outputs $fanout]] {
        set upper [string toupper $output]
        lappend lines "CKV$upper ${output}_t vpc {c_skew_vpc}" "CKG$upper ${output}_t vss {c_skew_ground}"
    }
    return [join $lines \n]\n
}

# Capacitance between the two rails of every output of the chain, as of a
# route that runs a pair on neighbouring tracks.
proc zu::sizing::long_pair_inc {fanout} {
    variable generator
    set lines [list "* Written by $generator. Do not edit." "* CAPACITANCE BETWEEN THE RAILS OF EVERY OUTPUT"]
    foreach output [dict keys [long_outputs $fanout]] {
        lappend lines "CP[string toupper $output] ${output}_t ${output}_f {c_pair}"
    }
    return [join $lines \n]\n
}

# GATE CHAIN DECK

proc zu::sizing::gate {cell} {
    variable gates
    if {![dict exists $gates $cell]} {
        error "no gate chain for $cell, expected one of [join [dict keys $gates] {, }]"
    }
    return [dict get $gates $cell]
}

# The output of a cell for one input vector, written in port order (101).
proc zu::sizing::gate_value {cell vector} {
    set gate [gate $cell]
    set inputs [dict get $gate inputs]
    if {![regexp {^[01]+$} $vector] || [string length $vector] != [llength $inputs]} {
        error "'$vector' is not a vector of the inputs [join $inputs {}] of $cell"
    }
    set ones [regexp -all 1 $vector]
    switch -- [dict get $gate function] {
        parity { return [expr {$ones % 2}] }
        majority { return [expr {2 * $ones > [llength $inputs]}] }
    }
    error "$cell has the function '[dict get $gate function]', expected parity or majority"
}

# The bits of one input of a cell over its whole pattern.
proc zu::sizing::input_bits {cell input {vectors ""}} {
    set gate [gate $cell]
    set index [lsearch -exact [dict get $gate inputs] $input]
    if {$index < 0} {
        error "$cell has no input $input"
    }
    if {$vectors eq ""} {
        set vectors [dict get $gate vectors]
    }
    set bits {}
    foreach vector $vectors {
        lappend bits [string index $vector $index]
    }
    return $bits
}

# Every vector of that many inputs in counting order (00 01 10 11).
proc zu::sizing::every_vector {count} {
    set vectors {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector ""
        for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
            append vector [expr {($index >> $k) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# Every vector of a cell must be judged at least once after each output value of the bit before,
# which is judged too, and after every vector where the cell's entry says "follows vector".
proc zu::sizing::check_pattern {cell vectors} {
    variable flush
    set gate [gate $cell]
    set inputs [dict get $gate inputs]
    set follows [expr {[dict exists $gate follows] ? [dict get $gate follows] : "value"}]
    if {$follows ni {value vector}} {
        error "$cell follows '$follows', expected value or vector"
    }
    if {[llength $vectors] <= $flush} {
        error "the pattern of $cell has no judged vector"
    }
    set covered [dict create]
    set previous ""
    foreach vector [lrange $vectors $flush end] {
        if {$previous ne ""} {
            dict set covered "$previous $vector" 1
        }
        # A vector is kept as a string, because expr would read 01 as a number.
        set previous $vector
        if {$follows eq "value"} {
            set previous [gate_value $cell $vector]
        }
    }
    set before {0 1}
    if {$follows eq "vector"} {
        set before [every_vector [llength $inputs]]
    }
    foreach vector [every_vector [llength $inputs]] {
        foreach value $before {
            if {![dict exists $covered "$value $vector"]} {
                set what [expr {$follows eq "value" ? "an output of $value" : "[join $inputs {}]=$value"}]
                error "the pattern of $cell never judges the vector [join $inputs {}]=$vector after $what"
            }
        }
    }
}

# The first input comes down the main chain, every other one down its own chain of the same depth.
proc zu::sizing::input_net {cell input stage} {
    set index [lsearch -exact [dict get [gate $cell] inputs] $input]
    if {$index < 0} {
        error "$cell has no input $input"
    }
    return [expr {$index == 0 ? "s$stage" : "[string tolower $input]$stage"}]
}

# The nets of the cell under test in the port order of its CDL.
proc zu::sizing::gate_pins {cell {cdl ""}} {
    variable root
    if {$cdl eq ""} {
        set cdl [file join $root cells $cell.cdl]
    }
    set stage [dict get [gate $cell] stage]
    lassign [zu::cdl::read $cdl $cell] ports
    set nets {}
    foreach port $ports {
        if {[regexp {^([A-Z])_([TF])$} $port -> input rail]} {
            if {$input eq "Y"} {
                lappend nets s${stage}_[string tolower $rail]
            } else {
                lappend nets [input_net $cell $input [expr {$stage - 1}]]_[string tolower $rail]
            }
        } elseif {$port in {VDD VSS VPC VBP VBN}} {
            lappend nets [string tolower $port]
        } else {
            error "$cell has the port $port, which the gate chain cannot connect"
        }
    }
    return [list $ports $nets]
}

# The cell of every stage of a gate chain, from the driver at stage 0.
proc zu::sizing::gate_cells {cell} {
    variable gate_stages
    set stage [dict get [gate $cell] stage]
    set kind [expr {$stage % 2 ? "p" : "n"}]
    if {$stage < 2 || $stage > $gate_stages - 1 || ![string match zu_$kind* $cell]} {
        error "$cell cannot sit at stage $stage, because stages 2 and 3 hold an N and a P cell"
    }
    set cells {}
    for {set s 0} {$s <= $gate_stages} {incr s} {
        lappend cells [expr {$s == $stage ? $cell : [long_cell $s]}]
    }
    return $cells
}

# Include name of a gate chain (nxor2_fo1).
proc zu::sizing::gate_name {cell fanout} {
    return [string range $cell 3 end]_fo$fanout
}

# A fan-out of 1 or 2, or class1: the class-1 load on the output of the cell under test,
# with the class pattern.
proc zu::sizing::gate_inc {cell fanout} {
    variable generator
    variable flush
    variable gate_stages
    variable history_order
    set class [expr {$fanout eq "class1"}]
    if {$class} {
        set fanout 1
    } elseif {![string is integer -strict $fanout] || $fanout < 1 || $fanout > 2} {
        error "the gate chain has a fan-out of 1 or 2 or the load class1, not $fanout"
    }
    set gate [gate $cell]
    set stage [dict get $gate stage]
    set inputs [dict get $gate inputs]
    set vectors [expr {$class ? [class_vectors $cell] : [dict get $gate vectors]}]
    set cells [gate_cells $cell]
    check_pattern $cell $vectors
    set outputs {}
    foreach vector $vectors {
        lappend outputs [gate_value $cell $vector]
    }
    set lines [list "* Written by $generator. Do not edit." [supplies]]
    if {$class} {
        lappend lines [class_params] [data_subckts]
    }
    lappend lines ""

    lappend lines "* INPUT PATTERN OF $cell, VECTORS [join $inputs {}]"
    lappend lines "* [join [lrange $vectors 0 $flush-1]] flush the chain, [join [lrange $vectors $flush end]] are judged."
    lappend lines "* The pattern changes at the VPC troughs, where the N drivers are not evaluating."
    foreach input $inputs {
        set node in_[string tolower $input]
        set bits [input_bits $cell $input $vectors]
        lappend lines [pwl V${input}T ${node}_t $bits 1] [pwl V${input}F ${node}_f $bits 0]
    }
    lappend lines ""

    set loaded {}
    foreach input $inputs {
        set name [string tolower $input]
        set prefix [expr {$input eq [lindex $inputs 0] ? "" : $input}]
        lappend lines "* DRIVER AND CHAIN OF INPUT $input"
        set previous in_$name
        for {set s 0} {$s < $stage} {incr s} {
            set output [input_net $cell $input $s]
            lappend lines "X$prefix$s ${previous}_t ${previous}_f ${output}_t ${output}_f vdd vss vpc vbp vbn [lindex $cells $s]"
            lappend loaded $output
            set previous $output
        }
        lappend lines ""
    }

    lappend lines "* CELL UNDER TEST WITH A FAN-OUT OF $fanout"
    lappend lines "X$stage [join [lindex [gate_pins $cell] 1]] $cell"
    lappend loaded s$stage
    for {set s [expr {$stage + 1}]} {$s <= $gate_stages + 1} {incr s} {
        set cell_s [expr {$s <= $gate_stages ? [lindex $cells $s] : [long_cell $s]}]
        set previous s[expr {$s - 1}]
        set output [expr {$s <= $gate_stages ? "s$s" : "end"}]
        lappend lines "X$s ${previous}_t ${previous}_f ${output}_t ${output}_f vdd vss vpc vbp vbn $cell_s"
        lappend loaded $output
        if {$s == $stage + 1} {
            for {set extra 1} {$extra < $fanout} {incr extra} {
                set side [side_name $s $extra]
                lappend lines "XL$s ${previous}_t ${previous}_f ${side}_t ${side}_f vdd vss vpc vbp vbn $cell_s"
                lappend loaded $side
            }
        }
    }
    lappend lines ""

    if {$class} {
        set partner [expr {$stage + 2 <= $gate_stages ? "s[expr {$stage + 2}]" : "end"}]
        lappend lines "* CLASS LOAD ON THE OUTPUT OF THE CELL UNDER TEST, BESIDE A RAIL OF THE SAME PHASE"
        lappend lines {*}[class_load s$stage [string index $cell 3] vpc [class_periods [string range $cell 3 end]]] \
            [phase_coupling s$stage $partner] ""
    }
    lappend lines "* ROUTE LOAD ON EVERY OUTPUT RAIL"
    lappend lines [expr {$class ? "* Every other output carries c_ground." : "* The output of the cell under test carries c_out, every other output c_ground."}]
    foreach output $loaded {
        if {$class && $output eq "s$stage"} continue
        set load [expr {$output eq "s$stage" ? "c_out" : "c_ground"}]
        foreach rail {t f} {
            set name [string toupper $output$rail]
            lappend lines "CG$name ${output}_$rail vss {$load}" "CV$name ${output}_$rail vpc {c_vpc}"
        }
    }
    lappend lines ""

    lappend lines "* DIFFERENTIAL OUTPUTS"
    for {set s 0} {$s <= $gate_stages} {incr s} {
        lappend lines "ED$s d$s vss s${s}_t s${s}_f 1"
    }
    lappend lines ""

    lappend lines "* SWING AT EACH SAMPLING POINT"
    lappend lines "* Stage s holds bit k at t = (k + 1 + s/2) T. A margin is the swing signed by the expected bit."
    lappend lines "* The margins of stage $stage end in the input vector of their bit."
    set first [input_bits $cell [lindex $inputs 0] $vectors]
    for {set s 0} {$s <= $gate_stages} {incr s} {
        set bits [expr {$s < $stage ? $first : $outputs}]
        set tails [expr {$s == $stage ? $vectors : {}}]
        lassign [margins $bits $flush d$s $s $s $tails] measures names
        lappend lines {*}$measures ".meas tran least$s param='[nest min $names]'"
    }
    lappend lines ""

    set judged {}
    for {set s 1} {$s <= $gate_stages} {incr s} {
        lappend judged least$s
    }
    lappend lines "* LEAST MARGIN" "* Stage 0 is the driver and is not judged."
    lappend lines ".meas tran least param='[nest min $judged]'"
    return [join $lines \n]\n
}

# The pair of a *.BALANCE line of a CDL (A_T:A_F Y_T Y_F VPC), as its input and the nets it must see alike.
proc zu::sizing::balance_line {text cell} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 0]] eq "*.BALANCE"} {
            lappend found [lrange $words 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] *.BALANCE lines in its CDL, expected one"
    }
    set words [lindex $found 0]
    if {[llength $words] < 2 || ![regexp {^([A-Z])_T:\1_F$} [lindex $words 0] -> input]} {
        error "the *.BALANCE line of $cell, '[join $words]', does not name a pair X_T:X_F and its nets"
    }
    return [list $input [lrange $words 1 end]]
}

# One-sided capacitance from the true rail of the cell's balanced input to each net that its CDL's
# *.BALANCE line names, for the balance tolerance of that pair.
proc zu::sizing::gate_skew_inc {cell {cdl ""}} {
    variable root
    variable generator
    if {$cdl eq ""} {
        set cdl [file join $root cells $cell.cdl]
    }
    lassign [balance_line [zu::cdl::load $cdl] $cell] input names
    if {$input ni [dict get [gate $cell] inputs]} {
        error "$cell has no input $input"
    }
    lassign [gate_pins $cell $cdl] ports nets
    set pins [dict create]
    foreach port $ports net $nets {
        dict set pins $port $net
    }
    set source [dict get $pins ${input}_T]
    set lines [list "* Written by $generator from cells/$cell.cdl. Do not edit." \
        "* ONE-SIDED CAPACITANCE FROM ${input}_T OF $cell (X[dict get [gate $cell] stage]) TO THE NETS OF ITS BALANCE"]
    foreach name $names {
        if {![dict exists $pins $name] || $name in [list ${input}_T ${input}_F]} {
            error "the *.BALANCE net $name of $cell is not another port of the cell, so the chain cannot reach it"
        }
        lappend lines "CK$input[string map {_ {}} $name] $source [dict get $pins $name] {c_skew_[string tolower $name]}"
    }
    return [join $lines \n]\n
}

# STACK DECK

# The buffer of one type with each tree device replaced by a series stack and the switch gates on VSW.
proc zu::sizing::stack_subckt {kind {cdl ""}} {
    variable root
    variable depth
    set cell [dict get {p zu_pbuf n zu_nbuf} $kind]
    set unused [dict get {p VBN n VBP} $kind]
    if {$cdl eq ""} {
        set cdl [file join $root cells $cell.cdl]
    }
    lassign [zu::cdl::read $cdl $cell] ports devices

    set name zu_${kind}stack3
    set index [lsearch -exact $ports $unused]
    if {$index < 0} {
        error "$cell has no port $unused"
    }
    set lines [list ".subckt $name [lreplace $ports $index $index] VSW"]
    set trees 0
    set switches 0
    foreach device $devices {
        lassign $device device_name drain gate source bulk model parameters
        if {$source eq "nsrc" && $drain in {nt nf}} {
            set branch [string toupper [string index $drain 1]]
            set prefix [string range $device_name 0 1]$branch
            set below $source
            for {set level 1} {$level <= $depth} {incr level} {
                set above [expr {$level < $depth ? "[string index $drain 1]$level" : $drain}]
                lappend lines [device_line $prefix$level $above $gate $below $bulk $model $parameters]
                set below $above
            }
            incr trees
        } elseif {$source in {nt nf}} {
            lappend lines [device_line $device_name $drain VSW $source $bulk $model $parameters]
            incr switches
        } else {
            lappend lines [device_line {*}$device]
        }
    }
    if {$trees != 2 || $switches != 2} {
        error "$cell has $trees tree devices and $switches switches, expected two of each"
    }
    lappend lines .ends
    return [list $name [join $lines \n]]
}

proc zu::sizing::stack_inc {kind} {
    variable generator
    variable bits
    variable flush
    lassign [stack_subckt $kind] name subckt
    set title [dict get {p "THREE-DEEP P GATE" n "THREE-DEEP N GATE"} $kind]
    set cell [dict get {p zu_pbuf n zu_nbuf} $kind]
    set lines [list "* Written by $generator from cells/$cell.cdl. Do not edit." "* $title" $subckt ""]

    lappend lines [supplies]
    lappend lines "* The switch gates are held at the precharge level that the chain bench measures."
    lappend lines "VSW vsw 0 {v_switch}" "" [pattern $bits] ""

    lappend lines "* DRIVERS" "X0 in_t in_f s0_t s0_f vdd vss vpc vbp vbn zu_nbuf"
    if {$kind eq "p"} {
        lappend lines "" "* GATE UNDER TEST AND ITS FAN-OUT"
        lappend lines "XDUT s0_t s0_f s1_t s1_f vdd vss vpc vbp vsw $name"
        lappend lines "XP0 s0_t s0_f side1_t side1_f vdd vss vpc vbp vbn zu_pbuf"
        lappend lines "XN1 s1_t s1_f side2_t side2_f vdd vss vpc vbp vbn zu_nbuf"
        lappend lines "XN2 s1_t s1_f side3_t side3_f vdd vss vpc vbp vbn zu_nbuf"
        set stage 1
        set sides {side1 side2 side3}
    } else {
        lappend lines "X1 s0_t s0_f s1_t s1_f vdd vss vpc vbp vbn zu_pbuf"
        lappend lines "XP0 s0_t s0_f side0_t side0_f vdd vss vpc vbp vbn zu_pbuf"
        lappend lines "" "* GATE UNDER TEST AND ITS FAN-OUT"
        lappend lines "XDUT s1_t s1_f s2_t s2_f vdd vss vpc vbn vsw $name"
        lappend lines "XN0 s1_t s1_f side1_t side1_f vdd vss vpc vbp vbn zu_nbuf"
        lappend lines "XP1 s2_t s2_f side2_t side2_f vdd vss vpc vbp vbn zu_pbuf"
        lappend lines "XP2 s2_t s2_f side3_t side3_f vdd vss vpc vbp vbn zu_pbuf"
        set stage 2
        set sides {side0 side1 side2 side3}
    }
    lappend lines ""

    lappend lines "* WIRING AND TERMINAL LOADS"
    for {set s 0} {$s <= $stage} {incr s} {
        lappend lines "CWS${s}T s${s}_t vss {c_wire}" "CWS${s}F s${s}_f vss {c_wire}"
    }
    foreach side $sides {
        set upper [string toupper $side]
        lappend lines "C${upper}T ${side}_t vss {c_term}" "C${upper}F ${side}_f vss {c_term}"
    }
    lappend lines ""

    lappend lines "* SWING AT EACH SAMPLING POINT" "ED d vss s${stage}_t s${stage}_f 1"
    lassign [margins $bits $flush d $stage ""] measures names
    lappend lines {*}$measures ".meas tran least param='[nest min $names]'"
    return [join $lines \n]\n
}

# CLASS-1 LOAD

# An input's capacitance per rail in fF, read from an extracted netlist: every
# capacitor that touches the rail, and the gate area of every device that it
# gates at the strong-inversion capacitance per um2.
proc zu::sizing::rail_capacitance {data rail} {
    variable gate_capacitance
    set total 0.0
    dict for {key farads} [dict get $data capacitors] {
        if {$rail in $key} {
            set total [expr {$total + $farads * 1e15}]
        }
    }
    foreach device [dict get $data devices] {
        if {[lindex [dict get $device terminals] 1] eq $rail} {
            set total [expr {$total + [dict get $device w] * [dict get $device l] * 1e12 * $gate_capacitance}]
        }
    }
    return $total
}

# The capacitance of every input pair of a cell in fF, the heavier of its two rails, by input name.
proc zu::sizing::input_capacitances {text cell} {
    set data [zu::symmetry::read_netlist $text $cell]
    set inputs [dict create]
    foreach net [lsort [dict keys [dict get $data nets]]] {
        if {[regexp {^([A-X])_T$} $net -> input]} {
            if {![dict exists [dict get $data nets] ${input}_F]} {
                error "$cell has ${input}_T but no ${input}_F in its extracted netlist"
            }
            set heavier [expr {max([rail_capacitance $data ${input}_T], [rail_capacitance $data ${input}_F])}]
            dict set inputs $input $heavier
        }
    }
    if {![dict size $inputs]} {
        error "$cell has no input pair in its extracted netlist"
    }
    return $inputs
}

# The heaviest input among cells of one phase (p or n), as {cell input fF}, from a dict
# cell -> input -> fF. The first of equal inputs in cell and input order wins.
proc zu::sizing::heaviest {capacitances phase} {
    set best {}
    foreach cell [lsort [dict keys $capacitances]] {
        if {![string match zu_$phase* $cell]} continue
        foreach input [lsort [dict keys [dict get $capacitances $cell]]] {
            set value [dict get $capacitances $cell $input]
            if {![llength $best] || $value > [lindex $best 2]} {
                set best [list $cell $input $value]
            }
        }
    }
    if {![llength $best]} {
        error "no cell of phase $phase among [join [lsort [dict keys $capacitances]] {, }]"
    }
    return $best
}

# Input capacitances of the logic cells from the extracted netlists in a folder.
proc zu::sizing::extracted_inputs {folder} {
    variable logic_cells
    set capacitances [dict create]
    foreach cell $logic_cells {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "no extracted netlist $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        dict set capacitances $cell [input_capacitances $text $cell]
    }
    return $capacitances
}

# The load inputs that the class decks connect must be the heaviest of their phase,
# so a change of the cells that makes another input heavier stops the run.
proc zu::sizing::check_class_loads {capacitances} {
    variable class_loads
    foreach output {p n} reader {n p} {
        lassign [heaviest $capacitances $reader] cell input value
        set want [dict get $class_loads $output]
        if {[dict get $want cell] ne $cell || [dict get $want input] ne $input} {
            error [format "the heaviest input of phase %s is %s of %s (%.3f fF), but the class decks load a %s output with %s of %s" \
                $reader $input $cell $value [string toupper $output] [dict get $want input] [dict get $want cell]]
        }
    }
}

# PATTERNS WITH EVERY HISTORY

# A de Bruijn sequence of binary words of the given order, written out with its
# wrap so that every word appears once in a straight read.
proc zu::sizing::debruijn {order} {
    if {![string is integer -strict $order] || $order < 1 || $order > 8} {
        error "a de Bruijn sequence of order 1 to 8, not $order"
    }
    set word [lrepeat [expr {$order + 1}] 0]
    set sequence {}
    debruijn_step 1 1 $order word sequence
    return [concat $sequence [lrange $sequence 0 [expr {$order - 2}]]]
}

proc zu::sizing::debruijn_step {t p order word_name sequence_name} {
    upvar 1 $word_name word $sequence_name sequence
    if {$t > $order} {
        if {$order % $p == 0} {
            lappend sequence {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    debruijn_step [expr {$t + 1}] $p $order word sequence
    for {set bit [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$bit < 2} {incr bit} {
        lset word $t $bit
        debruijn_step [expr {$t + 1}] $t $order word sequence
    }
}

# Fails unless every word of the order ends at some judged bit (index flush or later).
proc zu::sizing::check_histories {bits flush order {what "the pattern"}} {
    set seen [dict create]
    for {set k [expr {max($flush, $order - 1)}]} {$k < [llength $bits]} {incr k} {
        dict set seen [join [lrange $bits [expr {$k - $order + 1}] $k] ""] 1
    }
    foreach word [every_vector $order] {
        if {![dict exists $seen $word]} {
            error "$what never judges the history $word"
        }
    }
}

# The class chain's bits: two flush bits, every 4-bit history, then the pattern of the first failure.
proc zu::sizing::class_bits {} {
    variable bits
    variable history_order
    set pattern [concat {1 0} [debruijn $history_order] $bits]
    check_histories $pattern 2 $history_order
    return $pattern
}

# The class pattern of a gate chain: its histories, then the pattern of the first failure on
# the first input and the same pattern turned by five bits more on each further one.
proc zu::sizing::class_vectors {cell} {
    variable bits
    variable flush
    variable history_order
    set inputs [dict get [gate $cell] inputs]
    set vectors [dict get [gate $cell] histories]
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set vector ""
        for {set i 0} {$i < [llength $inputs]} {incr i} {
            append vector [lindex $bits [expr {($k + 5 * $i) % [llength $bits]}]]
        }
        lappend vectors $vector
    }
    foreach input $inputs {
        check_histories [input_bits $cell $input $vectors] $flush $history_order "the class pattern of $cell on input $input"
    }
    return $vectors
}

# CLASS-1 CHAIN DECKS

proc zu::sizing::class_params {} {
    variable class1
    set values {}
    foreach key {route pair vpc phase} {
        lappend values c_class_$key=[dict get $class1 $key]f
    }
    return ".param [join $values]"
}

# DATA SOURCES

# Bits of a Park-Miller generator from a seed of 1 to 2^31 - 2, one bit from each draw.
proc zu::sizing::random_bits {seed count} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 2147483646} {
        error "a random seed of 1 to 2147483646, not '$seed'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "a count of random bits of 1 or more, not '$count'"
    }
    set bits {}
    set x $seed
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {(16807 * $x) % 2147483647}]
        lappend bits [expr {$x >= 1073741824}]
    }
    return $bits
}

# A fixed seed for each source name, so that the bits of a net never depend on the order of the deck.
proc zu::sizing::name_seed {name} {
    set hash 7
    foreach character [split $name ""] {
        set hash [expr {($hash * 31 + [scan $character %c]) % 2147483629}]
    }
    return [expr {$hash + 1}]
}

# A P source holds both rails at the diode level and lets the rail of its bit follow VPC above
# it, an N source holds both at vdd less that level and lets the other rail follow VPC below it.
proc zu::sizing::data_subckts {} {
    variable data_source
    set level [dict get $data_source level]
    set resistance [dict get $data_source resistance]
    return [join [list "* IDEAL DUAL-RAIL DATA" \
        ".param v_data=$level r_data=$resistance" \
        ".subckt zu_data_p sel y_t y_f vpc vss" \
        "BT dt vss V=v(sel)*max(v(vpc),v_data)+(1-v(sel))*v_data" \
        "BF df vss V=(1-v(sel))*max(v(vpc),v_data)+v(sel)*v_data" \
        "RT dt y_t {r_data}" "RF df y_f {r_data}" ".ends" \
        ".subckt zu_data_n sel y_t y_f vpc vss" \
        "BT dt vss V=v(sel)*(vdd-v_data)+(1-v(sel))*min(v(vpc),vdd-v_data)" \
        "BF df vss V=(1-v(sel))*(vdd-v_data)+v(sel)*min(v(vpc),vdd-v_data)" \
        "RT dt y_t {r_data}" "RF df y_f {r_data}" ".ends"] \n]
}

# Bit k of a P source is read at the VPC peak of period k and changes at the trough before it.
# Bit k of an N source is read at the trough that ends period k and changes at the peak before
# it, and bit 0 also stands at the first trough. Both rails are equal where a bit changes.
proc zu::sizing::select_pwl {name node bits phase} {
    if {$phase ni {p n}} {
        error "a data source of phase p or n, not '$phase'"
    }
    set shift [expr {$phase eq "p" ? 0 : 0.5}]
    set points [list "0 [lindex $bits 0]"]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set previous [lindex $bits [expr {$k - 1}]]
        set bit [lindex $bits $k]
        if {$bit != $previous} {
            set at [format %g [expr {$k + $shift}]]
            lappend points "{$at*per} $previous {$at*per+edge} $bit"
        }
    }
    return "$name $node vss PWL([join $points " "])"
}

# One data source on the nets NAME_t and NAME_f, with random bits from the name's own seed
# where no bits are given.
proc zu::sizing::data_source {name phase periods {bits {}}} {
    if {![llength $bits]} {
        set bits [random_bits [name_seed $name] $periods]
    }
    set upper [string toupper $name]
    return [list [select_pwl VSEL$upper sel_$name $bits $phase] "XD$upper sel_$name ${name}_t ${name}_f vpc vss zu_data_$phase"]
}

# The nets of a load cell in its CDL's port order: the loaded input on the output's rails, the
# other inputs on data nets of their own, its own output on nets of its own. Returns the nets
# and the data nets.
proc zu::sizing::load_pins {output phase index supplies} {
    variable class_loads
    variable root
    set load [dict get $class_loads $phase]
    set cell [dict get $load cell]
    lassign [zu::cdl::read [file join $root cells $cell.cdl] $cell] ports
    if {"[dict get $load input]_T" ni $ports} {
        error "the class load $cell has no input [dict get $load input]"
    }
    set nets {}
    set data {}
    foreach port $ports {
        if {[regexp {^([A-Z])_([TF])$} $port -> input rail]} {
            set rail [string tolower $rail]
            if {$input eq [dict get $load input]} {
                lappend nets ${output}_$rail
            } elseif {$input eq "Y"} {
                lappend nets k${index}_${output}_$rail
            } else {
                set net k${index}_${output}_[string tolower $input]
                lappend nets ${net}_$rail
                if {$net ni $data} {
                    lappend data $net
                }
            }
        } elseif {$port in {VDD VSS VPC VBP VBN}} {
            lappend nets [lindex $supplies [lsearch -exact {VDD VSS VPC VBP VBN} $port]]
        } else {
            error "the class load $cell has the port $port, which the deck cannot connect"
        }
    }
    return [list [concat $nets $cell] $data]
}

# The class load of one output driven by a gate of the given phase: the load inputs with data on
# their other inputs, the route of each rail to VSS, the capacitance between the rails and Y_T's
# to VPC. The data sources hold periods bits each.
proc zu::sizing::class_load {output phase clock periods} {
    variable class1
    set upper [string toupper $output]
    set lines {}
    for {set index 1} {$index <= [dict get $class1 loads]} {incr index} {
        lassign [load_pins $output $phase $index {vdd vss vpc vbp vbn}] pins data
        lappend lines "XK${upper}_$index $pins"
        foreach net $data {
            lappend lines {*}[data_source $net $phase $periods]
        }
    }
    lappend lines "CR${upper}T ${output}_t vss {c_class_route}" "CR${upper}F ${output}_f vss {c_class_route}"
    lappend lines "CP$upper ${output}_t ${output}_f {c_class_pair}" "CV$upper ${output}_t $clock {c_class_vpc}"
    return $lines
}

proc zu::sizing::phase_coupling {output other} {
    return "CS[string toupper $output] ${output}_t ${other}_t {c_class_phase}"
}

# Judged stages are coupled in disjoint pairs two stages apart (1 with 3, 2 with 4, 5 with 7),
# so that each true rail sees exactly one rail of the same phase.
proc zu::sizing::phase_partners {stages} {
    set pairs {}
    for {set s 1} {$s + 2 <= $stages} {incr s} {
        if {($s - 1) % 4 < 2} {
            lappend pairs $s [expr {$s + 2}]
        }
    }
    return $pairs
}

proc zu::sizing::class1_long_inc {} {
    variable generator
    variable long_stages
    set bits [class_bits]
    set last $long_stages
    set lines [list "* Written by $generator. Do not edit." [supplies] [class_params] [data_subckts] "" [pattern $bits] ""]

    lappend lines "* DRIVER" "X0 in_t in_f s0_t s0_f vdd vss vpc vbp vbn [long_cell 0]" ""
    lappend lines "* CHAIN"
    for {set s 1} {$s <= $last + 1} {incr s} {
        set previous s[expr {$s - 1}]
        set output [expr {$s <= $last ? "s$s" : "end"}]
        lappend lines "X$s ${previous}_t ${previous}_f ${output}_t ${output}_f [long_supplies $s] [long_cell $s]"
    }
    lappend lines ""

    lappend lines "* CLASS LOAD ON EVERY OUTPUT"
    for {set s 0} {$s <= $last + 1} {incr s} {
        set output [expr {$s <= $last ? "s$s" : "end"}]
        set phase [string index [long_cell $s] 3]
        set clock [expr {[measured_stage $s] ? "vpc_e" : "vpc"}]
        lappend lines {*}[class_load $output $phase $clock [class_periods buf]]
    }
    lappend lines "" "* ONE RAIL OF THE SAME PHASE BESIDE EACH JUDGED TRUE RAIL"
    foreach {s other} [phase_partners $last] {
        lappend lines [phase_coupling s$s s$other]
    }
    lappend lines ""

    lappend lines {*}[long_measures $bits]
    return [join $lines \n]\n
}

# The end of a class deck in periods, a quarter period after the last sampling point of its last judged stage.
proc zu::sizing::class_stop {chain} {
    variable long_stages
    variable gate_stages
    switch -- $chain {
        buf { return [expr {[llength [class_bits]] + $long_stages / 2 + 0.25}] }
        pipeline { return [pipeline_stop] }
    }
    return [expr {[llength [class_vectors zu_$chain]] + $gate_stages / 2 + 0.25}]
}

# Whole periods of data that a class deck needs.
proc zu::sizing::class_periods {chain} {
    return [expr {int(ceil([class_stop $chain]))}]
}

# A class deck (x_class1_buf_typ_200) on the extracted cells, stopped a quarter period after
# the last sampling point of its last judged stage. With seeds, the kit's mismatch models are
# drawn once for each seed.
proc zu::sizing::class_deck {chain corner {seeds {}}} {
    variable generator
    variable class_corners
    if {![dict exists $class_corners $corner]} {
        error "no class corner $corner, expected one of [join [dict keys $class_corners] {, }]"
    }
    lassign [dict get $class_corners $corner] title vdd period section temperature step
    if {[llength $seeds]} {
        set section ${section}_mismatch
        set title "device mismatch, $title"
    }
    set stop [class_stop $chain]
    switch -- $chain {
        buf { set what "long chain of extracted zu_pbuf and zu_nbuf" }
        pipeline { set what "pipeline of extracted zu_pmaj3 and zu_nxor2" }
        default { set what "chain of extracted cells with zu_$chain" }
    }
    set lines [list \
        "zuphase sizing $what under the class-1 load, $title" \
        "* Written by $generator. Do not edit." \
        ".param vdd=$vdd per=$period edge=50p c_ground=0.5f c_vpc=0" \
        ".include bias.inc" \
        ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $section" \
        ".include zuphase_cells.spice" \
        ".include class1_$chain.inc" \
        ".option num_threads=1" \
        ".temp $temperature" \
        ".tran $step {$stop*per}"]
    if {[llength $seeds]} {
        lappend lines "" "* SAMPLES" \
            "* The kit's mismatch library draws every device's threshold, mobility, width and length with agauss." \
            "* Each step sets its seed and reloads the circuit, which draws every device again." \
            .control "foreach seed $seeds" "  setseed \$seed" "  reset" "  echo \"step seed=\$seed\"" "  run" \
            "  destroy all" end quit .endc
    }
    lappend lines .end
    return [join $lines \n]\n
}

proc zu::sizing::class_inc {chain} {
    switch -- $chain {
        buf { return [class1_long_inc] }
        pipeline { return [pipeline_inc] }
    }
    return [gate_inc zu_$chain class1]
}

# CLASS-1 PIPELINE

proc zu::sizing::pipeline_cell {stage} {
    variable pipeline
    return [lindex [dict get $pipeline cells] [expr {$stage % 2}]]
}

proc zu::sizing::pipeline_phase {stage} {
    return [string index [pipeline_cell $stage] 3]
}

proc zu::sizing::pipeline_output {stage} {
    variable pipeline
    return [expr {$stage == [dict get $pipeline stages] ? "end" : "s$stage"}]
}

# Stage s holds chain bit k - 1 - ceil(s/2) at its sampling point k: the VPC peak of period k at a
# P stage, the trough at the start of period k at an N stage.
proc zu::sizing::pipeline_sample_time {stage k} {
    return [expr {[pipeline_phase $stage] eq "p" ? $k + 0.5 : $k}]
}

# The judged sampling points as {stage k}: every judged stage at every chain bit after the flush.
proc zu::sizing::pipeline_points {} {
    variable pipeline
    variable flush
    set points {}
    for {set s 1} {$s < [dict get $pipeline stages]} {incr s} {
        for {set j $flush} {$j < [llength [dict get $pipeline bits]]} {incr j} {
            lappend points [list $s [expr {$j + 1 + ($s + 1) / 2}]]
        }
    }
    return $points
}

proc zu::sizing::pipeline_stop {} {
    set last 0
    foreach point [pipeline_points] {
        set last [expr {max($last, [pipeline_sample_time {*}$point])}]
    }
    return [expr {$last + 0.25}]
}

# The nets of a cell in its CDL's port order, from a dict of input (A, Y) to net name.
proc zu::sizing::cell_nets {cell inputs} {
    variable root
    lassign [zu::cdl::read [file join $root cells $cell.cdl] $cell] ports
    set nets {}
    foreach port $ports {
        if {[regexp {^([A-Z])_([TF])$} $port -> input rail]} {
            if {![dict exists $inputs $input]} {
                error "$cell has the input $input, which the deck does not connect"
            }
            lappend nets [dict get $inputs $input]_[string tolower $rail]
        } elseif {$port in {VDD VSS VPC VBP VBN}} {
            lappend nets [string tolower $port]
        } else {
            error "$cell has the port $port, which the deck cannot connect"
        }
    }
    return $nets
}

# The netlist of the pipeline deck, without its measures.
proc zu::sizing::pipeline_netlist {} {
    variable generator
    variable pipeline
    variable root
    set stages [dict get $pipeline stages]
    set periods [class_periods pipeline]
    set bits [dict get $pipeline bits]
    set input [concat $bits [lrepeat [expr {$periods - [llength $bits]}] 0]]

    set lines [list "* Written by $generator. Do not edit." [supplies] [class_params] [data_subckts] ""]
    lappend lines "* CHAIN INPUT $bits" "* Stage 0 reads it, and is not judged."
    lappend lines {*}[data_source in n $periods $input] ""

    lappend lines "* CHAIN, EACH OTHER INPUT FROM A BUFFER OF ITS OWN ON RANDOM DATA"
    set sides {}
    for {set s 0} {$s <= $stages} {incr s} {
        set cell [pipeline_cell $s]
        set chain [dict get $pipeline chain $cell]
        set inputs [dict create Y [pipeline_output $s]]
        lassign [zu::cdl::read [file join $root cells $cell.cdl] $cell] ports
        foreach port $ports {
            if {![regexp {^([A-X])_T$} $port -> name]} continue
            if {$name eq $chain} {
                dict set inputs $name [expr {$s ? [pipeline_output [expr {$s - 1}]] : "in"}]
            } else {
                set net [string tolower $name]$s
                dict set inputs $name $net
                lappend sides $net [dict get $pipeline sides $cell]
            }
        }
        lappend lines "X$s [cell_nets $cell $inputs] $cell"
    }
    lappend lines ""
    foreach {net buffer} $sides {
        set upper [string toupper $net]
        lappend lines "X$upper [cell_nets $buffer [dict create A d$net Y $net]] $buffer"
        lappend lines {*}[data_source d$net [expr {[string index $buffer 3] eq "p" ? "n" : "p"}] $periods]
        lappend lines "CR${upper}T ${net}_t vss {c_class_route}" "CR${upper}F ${net}_f vss {c_class_route}" \
            "CP$upper ${net}_t ${net}_f {c_class_pair}"
    }
    lappend lines ""

    lappend lines "* CLASS LOAD ON EVERY OUTPUT, WITH DATA ON THE LOAD CELLS' OTHER INPUTS"
    for {set s 0} {$s <= $stages} {incr s} {
        lappend lines {*}[class_load [pipeline_output $s] [pipeline_phase $s] vpc $periods]
    }
    lappend lines "" "* ONE RAIL OF THE SAME PHASE BESIDE EACH JUDGED TRUE RAIL"
    foreach {s other} [phase_partners $stages] {
        lappend lines [phase_coupling [pipeline_output $s] [pipeline_output $other]]
    }
    return [join $lines \n]\n
}

# The judged outputs of the pipeline and their phases, for the Verilog bench.
proc zu::sizing::pipeline_outputs {} {
    variable pipeline
    set outputs {}
    for {set s 1} {$s < [dict get $pipeline stages]} {incr s} {
        lappend outputs s$s [pipeline_phase $s]
    }
    return $outputs
}

# The pipeline's netlist and its measures, each margin signed by the value that the cells'
# Verilog models give at that sampling point on the same netlist.
proc zu::sizing::pipeline_inc {{expected {}}} {
    variable pipeline
    set netlist [pipeline_netlist]
    if {![dict size $expected]} {
        set expected [pipeline_expected $netlist]
    }
    set lines [list [string trimright $netlist \n] ""]
    lappend lines "* DIFFERENTIAL OUTPUTS"
    for {set s 1} {$s < [dict get $pipeline stages]} {incr s} {
        lappend lines "ED$s d$s vss s${s}_t s${s}_f 1"
    }
    lappend lines ""

    lappend lines "* SWING AT EACH SAMPLING POINT" \
        "* Stage s is sampled at the VPC peak of period k (P) or at the trough that starts it (N)." \
        "* A margin is the swing signed by the value of the Verilog models there."
    set names [dict create]
    foreach point [pipeline_points] {
        lassign $point s k
        if {![dict exists $expected "$s $k"]} {
            error "the Verilog models give no value at stage $s, sampling point $k"
        }
        set value [dict get $expected "$s $k"]
        if {$value ni {0 1}} {
            error "the Verilog models give '$value' at stage $s, sampling point $k, which the deck judges"
        }
        set tag [format %d_%02d $s $k]
        lappend lines ".meas tran swing$tag find v(d$s) at={[pipeline_sample_time $s $k]*per}"
        lappend lines ".meas tran margin$tag param='[expr {$value ? "" : "-"}]swing$tag'"
        dict lappend names $s margin$tag
    }
    set judged {}
    dict for {s margins} $names {
        lappend lines ".meas tran least$s param='[nest min $margins]'"
        lappend judged least$s
    }
    lappend lines "" "* LEAST MARGIN" "* Stage 0 is the launch cell and is not judged."
    lappend lines ".meas tran least param='[nest min $judged]'"
    return [join $lines \n]\n
}

# EXPECTED VALUES FROM THE VERILOG MODELS

# The bits of each period of a select source, read back from its PWL.
proc zu::sizing::pwl_bits {line periods} {
    if {![regexp {^VSEL\S+ (\S+) vss PWL\(0 ([01])((?: \S+ [01] \S+ [01])*)\)$} $line -> node first rest]} {
        error "cannot read the data source line '$line'"
    }
    set bits [lrepeat $periods $first]
    set previous $first
    foreach {at before - bit} $rest {
        if {![regexp {^(\d+)(\.5)?\*per$} $at -> k] || $before ne $previous || $k >= $periods} {
            error "cannot read the change at '$at' in the data source line of $node"
        }
        for {set i $k} {$i < $periods} {incr i} {
            lset bits $i $bit
        }
        set previous $bit
    }
    return [list $node $bits]
}

# The Verilog testbench of a deck's netlist: every cell instance of the deck, and each data source
# as rails that change an eighth of a period clear of the VPC edges, so that no model races them.
proc zu::sizing::verilog_bench {text periods outputs} {
    variable generator
    set sources [dict create]
    set selects [dict create]
    set instances {}
    set wires [dict create]
    foreach line [split $text \n] {
        if {[regexp {^VSEL} $line]} {
            lassign [pwl_bits $line $periods] node bits
            dict set selects $node $bits
        } elseif {[regexp {^XD\S+ (sel_\S+) (\S+)_t \2_f vpc vss zu_data_([pn])$} $line -> node name phase]} {
            dict set sources $name [list $node $phase]
        } elseif {[regexp {^X(\S+) (.*) (zu_[pn](buf|xor2|maj3))$} $line -> instance nets cell]} {
            lappend instances [list $cell $instance $nets]
            foreach net $nets {
                if {$net ni {vdd vss vpc vbp vbn}} {
                    dict set wires $net 1
                }
            }
        } elseif {[regexp {^X} $line]} {
            error "the deck holds the instance '$line', which the Verilog bench cannot model"
        }
    }
    if {![llength $instances]} {
        error "the deck holds no cell for the Verilog bench"
    }
    set lines [list "// Written by $generator from the pipeline deck. Do not edit." "`timescale 1ns/1ps" "" \
        "module class1_pipeline;" "    reg vpc = 0;" "    wire vdd = 1'b1, vss = 1'b0, vbp = 1'b1, vbn = 1'b1;"]
    foreach net [lsort [dict keys $wires]] {
        if {[dict exists $sources [regsub {_[tf]$} $net ""]]} {
            lappend lines "    reg $net;"
        } else {
            lappend lines "    wire $net;"
        }
    }
    dict for {name source} $sources {
        set node [lindex $source 0]
        if {[dict exists $selects $node]} {
            lappend lines "    reg \[0:[expr {$periods - 1}]\] bits_$name = ${periods}'b[join [dict get $selects $node] ""];"
        }
    }
    lappend lines "    integer n, k, r;" ""
    foreach instance $instances {
        lassign $instance cell name nets
        lappend lines "    $cell X$name ([join $nets {, }]);"
    }
    lappend lines "" "    // A P source shows bit k from 1/8 to 7/8 of period k, an N source from 5/8 of period k to" \
        "    // 3/8 of period k + 1. VPC is high from 2/8 to 6/8 of every period."
    lappend lines "    initial begin" "        for (n = 0; n < [expr {8 * $periods}]; n = n + 1) begin" \
        "            k = n / 8;" "            r = n % 8;" "            vpc = (r >= 2 && r < 6);"
    dict for {name source} $sources {
        lassign $source node phase
        if {![dict exists $selects $node]} {
            error "the data source $name has no select line"
        }
        set bits bits_$name
        if {$phase eq "p"} {
            lappend lines "            {${name}_t, ${name}_f} = (r >= 1 && r < 7) ? {$bits\[k\], !$bits\[k\]} : 2'b00;"
        } else {
            lappend lines "            {${name}_t, ${name}_f} = (r >= 3 && r < 5) ? 2'b11 : {$bits\[r < 3 && k > 0 ? k - 1 : k\], !$bits\[r < 3 && k > 0 ? k - 1 : k\]};"
        }
    }
    lappend lines "            #1;"
    foreach {net phase} $outputs {
        set at [expr {$phase eq "p" ? 4 : 0}]
        lappend lines "            if (r == $at) \$display(\"$net %0d %b%b\", k, ${net}_t, ${net}_f);"
    }
    lappend lines "            #1;" "        end" "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

# The value of every output at each of its sampling points, as a dict of "stage k" to 0, 1 or x,
# from Icarus on the Verilog bench of a deck's netlist.
proc zu::sizing::run_verilog {bench} {
    variable root
    variable logic_cells
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, so the values of the Verilog models cannot be found"
        }
    }
    # A folder for each process, so that two generators never share a bench.
    set dir [file join $root build sizing icarus [pid]]
    file mkdir $dir
    write_file [file join $dir bench.v] $bench
    set models {}
    foreach cell $logic_cells {
        lappend models [file join $root verilog $cell.v]
    }
    exec iverilog -g2005 -o [file join $dir bench.vvp] [file join $dir bench.v] {*}$models 2>@1
    return [read_verilog_values [exec vvp -n [file join $dir bench.vvp] 2>@1]]
}

# Lines "s3 12 10" (output, sampling point, rails) as a dict of "3 12" to 0, 1 or x.
proc zu::sizing::read_verilog_values {text} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string match "*\$finish*" $line]} continue
        if {![regexp {^s(\d+) (\d+) ([01xz])([01xz])$} $line -> stage k true false]} {
            error "line $number of the Verilog run cannot be read: '$line'"
        }
        set key "$stage $k"
        if {[dict exists $values $key]} {
            error "the Verilog run gives stage $stage at sampling point $k twice"
        }
        dict set values $key [expr {"$true$false" eq "10" ? 1 : "$true$false" eq "01" ? 0 : "x"}]
    }
    if {![dict size $values]} {
        error "the Verilog run gives no value"
    }
    return $values
}

proc zu::sizing::pipeline_bench {{netlist ""}} {
    if {$netlist eq ""} {
        set netlist [pipeline_netlist]
    }
    return [verilog_bench $netlist [class_periods pipeline] [pipeline_outputs]]
}

proc zu::sizing::pipeline_expected {{netlist ""}} {
    return [run_verilog [pipeline_bench $netlist]]
}

proc zu::sizing::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# SHORT CHECK RUN

# A copy of the typ chain deck on the first bits of the pattern, which also writes VPC and the outputs of one stage.
proc zu::sizing::read_deck {name} {
    variable here
    set path [file join $here $name]
    if {![file readable $path]} {
        error "no deck $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A deck that stops at the given time in periods and writes the given vectors to waves.txt.
proc zu::sizing::waveform_control {name text stop vectors} {
    if {![regsub {\n\.tran (\S+) \S+\n} $text "\n.tran \\1 {$stop*per}\n" text]} {
        error "$name has no .tran line"
    }
    # Batch mode runs the analysis again after the control block unless the block ends with quit.
    set control [join [list .control "set wr_singlescale" "set wr_vecnames" run \
        "wrdata waves.txt [join $vectors]" quit .endc .end] \n]
    if {![regsub {\n\.end\s*$} $text "\n$control\n" text]} {
        error "$name has no .end line"
    }
    return $text
}

proc zu::sizing::short_deck {bits stage} {
    set text [read_deck chain_typ_200.sp]
    if {![regsub {\n\.include chain\.inc\n} $text "\n.include chain_short.inc\n" text]} {
        error "chain_typ_200.sp does not include chain.inc"
    }
    return [waveform_control chain_typ_200.sp $text [expr {[llength $bits] + 2.25}] [list v(vpc) v(s${stage}_t) v(s${stage}_f)]]
}

proc zu::sizing::prepare_short {dir bits stage} {
    variable here
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's .spiceinit cannot be found"
    }
    file delete -force $dir
    file mkdir $dir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy [file join $here bias.inc] $dir
    write_file [file join $dir zuphase_cells.spice] [cell_netlist]
    write_file [file join $dir chain_short.inc] [chain_inc $bits]
    write_file [file join $dir chain_short.sp] [short_deck $bits $stage]
}

# The typ deck of a gate chain with a fan-out of one, stopped after the first bits of its pattern,
# which also writes VPC and the outputs of the cell under test.
proc zu::sizing::prepare_gate_check {dir cell bits} {
    variable here
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's .spiceinit cannot be found"
    }
    set name [gate_name $cell 1]
    set stage [dict get [gate $cell] stage]
    set text [waveform_control ${name}_typ_200.sp [read_deck ${name}_typ_200.sp] [expr {$bits + 2.25}] \
        [list v(vpc) v(s${stage}_t) v(s${stage}_f)]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy [file join $here bias.inc] $dir
    write_file [file join $dir zuphase_cells.spice] [cell_netlist]
    write_file [file join $dir $name.inc] [gate_inc $cell 1]
    write_file [file join $dir gate_check.sp] $text
}

proc zu::sizing::run_ngspice {dir deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH, so $deck cannot be run"
    }
    set env(PDK) ihp-sg13g2
    set log [file join $dir ngspice.log]
    set start [pwd]
    cd $dir
    # Errors go to a file of their own, because ngspice can write them into the middle of a measure line.
    set failed [catch {exec ngspice -b $deck > ngspice.log 2> ngspice.err} message]
    cd $start
    if {$failed} {
        error "ngspice failed on $deck (see $log): $message"
    }
    return $log
}

# LOG AND WAVEFORM READERS

# Measures of an ngspice log as a dictionary. A failed measure keeps the word "failed".
# An integral or average is printed with its interval after the value, a maximum or minimum with its time.
# A line that starts as a measure (a name, then "=") but does not read as one fails. The one
# such line of ngspice's resource report (Stack = 0 bytes.) is left out by its name.
proc zu::sizing::read_measures {text} {
    set measures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name] || $name eq "Stack"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+|\s+at=\s*\S+)?\s*$} $line -> name value]} {
            error "line $number of the log starts as a measure but cannot be read: '$line'"
        }
        if {[dict exists $measures $name] && [dict get $measures $name] ne $value} {
            error "measure $name appears twice with different values"
        }
        dict set measures $name $value
    }
    return $measures
}

proc zu::sizing::measure {measures name} {
    if {![dict exists $measures $name]} {
        error "the log has no measure $name"
    }
    set value [dict get $measures $name]
    if {$value eq "failed"} {
        error "measure $name failed in ngspice"
    }
    if {![string is double -strict $value]} {
        error "measure $name has the value '$value', which is not a number"
    }
    return $value
}

proc zu::sizing::read_log {path} {
    if {![file exists $path]} {
        error "no ngspice log $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [read_measures $text]
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dictionary by vector name.
proc zu::sizing::read_wrdata {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set file [open $path]
    set rows [split [string trim [read $file]] \n]
    close $file

    set names [lindex $rows 0]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path does not start with a header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    set previous ""
    foreach row [lrange $rows 1 end] {
        incr number
        if {[llength $row] != [llength $names]} {
            error "$path line $number has [llength $row] values, expected [llength $names]"
        }
        foreach name $names value $row {
            if {![string is double -strict $value]} {
                error "$path line $number holds '$value', which is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $row 0]
        if {$previous ne "" && $time < $previous} {
            error "$path line $number goes back in time"
        }
        set previous $time
    }
    if {$number < 3} {
        error "$path holds fewer than two time points"
    }
    return $columns
}

proc zu::sizing::interpolate {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t is outside the waveform ($first to $last)"
    }
    set index 0
    foreach time [lrange $times 1 end] {
        incr index
        if {$time >= $t} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$time == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($time - $t0)}]
        }
    }
    return [lindex $values 0]
}

# The least of a dictionary of margins, as its name and value.
proc zu::sizing::least_margin {margins} {
    if {![dict size $margins]} {
        error "no margins to choose from"
    }
    set least ""
    dict for {name value} $margins {
        if {![string is double -strict $value]} {
            error "margin $name is '$value', which is not a number"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# COMMAND LINE
# run.sh writes the cell netlist of a deck named x_*_noload_* without the load devices, and
# before a class deck prints the input capacitance of every logic cell and checks that the
# class loads are still the heaviest inputs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "inputs"} {
        if {[catch {
            set capacitances [zu::sizing::extracted_inputs [lindex $argv 1]]
            dict for {cell inputs} $capacitances {
                dict for {input value} $inputs {
                    puts [format "%-9s %s %.3f fF" $cell $input $value]
                }
            }
            zu::sizing::check_class_loads $capacitances
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] >= 3 && [lindex $argv 0] eq "scaled"} {
        lassign $argv - input output
        if {[catch {
            set handle [open $input]
            set text [read $handle]
            close $handle
            zu::sizing::write_file $output [zu::sizing::scaled $text [lrange $argv 3 end]]
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 3 || [lindex $argv 0] ne "unloaded"} {
        puts stderr "usage: sizing.tcl unloaded NETLIST OUTPUT, sizing.tcl inputs FOLDER, or sizing.tcl scaled NETLIST OUTPUT FACTOR..."
        exit 2
    }
    lassign $argv - input output
    if {[catch {
        if {![file readable $input]} {
            error "no extracted netlist $input"
        }
        set file [open $input]
        set text [read $file]
        close $file
        set text [zu::sizing::unloaded $text]
        set file [open $output w]
        puts -nonewline $file $text
        close $file
    } message]} {
        puts stderr $message
        exit 1
    }
}
