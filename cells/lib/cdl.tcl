source [file join [file dirname [info script]] template.tcl]

namespace eval zu::cdl {
    variable finger_letters {A B C D E F G H}
}

# A CDL size (300.00n, 1.00u) in um. A bare number would be metres, which no
# device of the kit has, so a size without u or n is refused.
proc zu::cdl::microns {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number unit]} {
        error "size '$text' is not a number"
    }
    switch -- $unit {
        u { return [expr {double($number)}] }
        n { return [expr {$number * 1e-3}] }
        "" { error "size '$text' has no unit: write it in u or n" }
        default { error "size '$text' has the unit '$unit': write it in u or n" }
    }
}

# Returns the ports of one subcircuit and its transistors, each as
# {name drain gate source bulk model parameters}.
proc zu::cdl::subckt {text cell} {
    set ports {}
    set devices {}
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
            if {$inside} {
                set ports [lrange $words 2 end]
                set found 1
            }
            continue
        }
        if {$first eq ".ENDS"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match "M*" $first]} {
            error "line $lineno: only transistors are expected in $cell, got '$line'"
        }
        if {[llength $words] < 6 || [lsearch -glob [lrange $words 1 5] "*=*"] >= 0} {
            error "line $lineno: device line '$line' of $cell has fewer than six fields before its parameters"
        }
        lassign $words name drain gate source bulk model
        lappend devices [list $name $drain $gate $source $bulk $model [lrange $words 6 end]]
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    if {![llength $devices]} {
        error "subcircuit $cell has no transistors"
    }
    return [list $ports $devices]
}

proc zu::cdl::load {path} {
    if {![file readable $path]} {
        error "no CDL file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

proc zu::cdl::read {path cell} {
    return [subckt [load $path] $cell]
}

# Returns a dict device -> {type w l} in um for the transistors of one subcircuit.
proc zu::cdl::sizes {text cell} {
    lassign [subckt $text $cell] - devices
    set sizes [dict create]
    foreach device $devices {
        lassign $device name - - - - model words
        switch -- $model {
            sg13_lv_nmos { set type nmos }
            sg13_lv_pmos { set type pmos }
            default { error "$name has model '$model', not sg13_lv_nmos or sg13_lv_pmos" }
        }
        set parameters [dict create]
        foreach word $words {
            if {![regexp {^([a-zA-Z]+)=(\S+)$} $word -> key value]} {
                error "$name: cannot read '$word'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$name has no $key"
            }
        }
        if {[dict exists $parameters m] && [dict get $parameters m] ne "1"} {
            error "$name has m=[dict get $parameters m]; draw each device once"
        }
        if {[dict exists $parameters ng] && [dict get $parameters ng] ne "1"} {
            error "$name has ng=[dict get $parameters ng]; the generator reads single fingers"
        }
        if {[dict exists $sizes $name]} {
            error "$name appears twice"
        }
        set w [zu::template::snap [microns [dict get $parameters w]]]
        set l [zu::template::snap [microns [dict get $parameters l]]]
        dict set sizes $name [list $type $w $l]
    }
    return $sizes
}

proc zu::cdl::read_sizes {path cell} {
    return [sizes [load $path] $cell]
}

# Returns a dict device -> {drain gate source} for the transistors of one subcircuit.
proc zu::cdl::nets {text cell} {
    lassign [subckt $text $cell] - devices
    set nets [dict create]
    foreach device $devices {
        lassign $device name drain gate source
        dict set nets $name [list $drain $gate $source]
    }
    return $nets
}

# Replaces one device by parts of equal width, named A, B and so on, which LVS merges again.
proc zu::cdl::fingers {sizes name parts} {
    variable finger_letters
    if {![string is integer -strict $parts] || $parts < 2 || $parts > [llength $finger_letters]} {
        error "$name: a device is split into 2 to [llength $finger_letters] fingers, got '$parts'"
    }
    lassign [dict get $sizes $name] type w l
    set share [expr {$w / $parts}]
    if {![zu::template::on_grid $share]} {
        error "$name of width $w cannot be split into $parts fingers on the 0.005 um grid"
    }
    foreach letter [lrange $finger_letters 0 [expr {$parts - 1}]] {
        dict set sizes $name$letter [list $type [zu::template::snap $share] $l]
    }
    return [dict remove $sizes $name]
}
