namespace eval zu::cdl {}

# A CDL size (300.00n, 1.00u, 0.3) in um.
proc zu::cdl::microns {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unm]?)$} $text -> number unit]} {
        error "size '$text' is not a number with an optional u, n or m"
    }
    switch -- $unit {
        "" { return [expr {$number * 1e6}] }
        u { return [expr {double($number)}] }
        n { return [expr {$number * 1e-3}] }
        m { return [expr {$number * 1e3}] }
    }
}

# Returns a dict device -> {type w l} in um for the transistors of one subcircuit.
proc zu::cdl::sizes {text cell} {
    set sizes [dict create]
    set inside 0
    set found 0
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ENDS"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match -nocase "M*" $first]} {
            error "line $lineno: only transistors are expected in $cell, got '$line'"
        }
        if {[llength $words] < 8} {
            error "line $lineno: a transistor needs four nodes, a model and its sizes: '$line'"
        }
        set name [lindex $words 0]
        switch -- [lindex $words 5] {
            sg13_lv_nmos { set type nmos }
            sg13_lv_pmos { set type pmos }
            default { error "line $lineno: $name has model '[lindex $words 5]', not sg13_lv_nmos or sg13_lv_pmos" }
        }
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-zA-Z]+)=(\S+)$} $word -> key value]} {
                error "line $lineno: cannot read '$word'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "line $lineno: $name has no $key"
            }
        }
        if {[dict exists $parameters m] && [dict get $parameters m] ne "1"} {
            error "line $lineno: $name has m=[dict get $parameters m]; draw each device once"
        }
        if {[dict exists $parameters ng] && [dict get $parameters ng] ne "1"} {
            error "line $lineno: $name has ng=[dict get $parameters ng]; the generator reads single fingers"
        }
        if {[dict exists $sizes $name]} {
            error "line $lineno: $name appears twice"
        }
        set w [zu::template::snap [microns [dict get $parameters w]]]
        set l [zu::template::snap [microns [dict get $parameters l]]]
        dict set sizes $name [list $type $w $l]
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    if {![dict size $sizes]} {
        error "subcircuit $cell has no transistors"
    }
    return $sizes
}

proc zu::cdl::read_sizes {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [sizes $text $cell]
}

# Replaces one device by parts of equal width, named A, B and so on, which LVS merges again.
proc zu::cdl::fingers {sizes name parts} {
    lassign [dict get $sizes $name] type w l
    set share [expr {$w / $parts}]
    if {![zu::template::on_grid $share]} {
        error "$name of width $w cannot be split into $parts fingers on the 0.005 um grid"
    }
    foreach letter [lrange {A B C D} 0 [expr {$parts - 1}]] {
        dict set sizes $name$letter [list $type [zu::template::snap $share] $l]
    }
    return [dict remove $sizes $name]
}
