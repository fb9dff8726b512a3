#!/usr/bin/env tclsh
namespace eval zu::symmetry {
    variable area_tolerance 0.01        ;# relative, on ad, as, pd and ps
    variable size_tolerance 1e-6        ;# relative, on w and l
    variable scales {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE NUMBERS
# The mantissa is read by scan, because expr reads an integer with a leading zero (064f) as octal.
proc zu::symmetry::number {text} {
    variable scales
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    scan $mantissa %g value
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# NETLIST
# Continuation lines are joined to the line that they continue, which keeps its number.
proc zu::symmetry::statements {text cell} {
    set statements {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$cell: line $lineno: a continuation with no line before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend statements [list $lineno $line]
    }
    return $statements
}

proc zu::symmetry::capacitor {words line lineno cell} {
    if {[llength $words] != 4 || [catch {number [lindex $words 3]} farads]} {
        error "$cell: line $lineno: cannot read '$line'"
    }
    return [list [lsort [lrange $words 1 2]] $farads]
}

proc zu::symmetry::device {words line lineno cell} {
    if {[llength $words] < 6 || [lsearch -glob [lrange $words 0 5] *=*] >= 0} {
        error "$cell: line $lineno: cannot read '$line'"
    }
    lassign $words name drain gate source bulk model
    set device [dict create name $name line $lineno model $model \
        terminals [list $drain $gate $source $bulk] text [lrange $words 1 5]]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            error "$cell: line $lineno: cannot read '$word' of $name"
        }
        set key [string tolower $key]
        if {$key ni {w l ad as pd ps}} continue
        if {[catch {number $value} parsed]} {
            error "$cell: line $lineno: $name has $key=$value, which is not a number"
        }
        dict set device $key $parsed
        if {$key in {w l}} {
            dict lappend device text $word
        }
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $device $key]} {
            error "$cell: line $lineno: $name has no $key"
        }
    }
    return $device
}

# Returns a dict of the capacitance between each two nets in farads (the key is the sorted
# pair), the transistors and the nets that they touch.
proc zu::symmetry::read_netlist {text cell} {
    set capacitors [dict create]
    set devices {}
    set nets [dict create]
    set state before
    foreach statement [statements $text $cell] {
        lassign $statement lineno line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -glob -nocase -- $first {
            .subckt {
                if {$state ne "before"} {
                    error "$cell: line $lineno: a second .subckt"
                }
                if {[lindex $words 1] ne $cell} {
                    error "$cell: line $lineno: the netlist holds subcircuit [lindex $words 1], not $cell"
                }
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    error "$cell: line $lineno: .ends without .subckt"
                }
                set state after
            }
            C* - X* {
                if {$state ne "inside"} {
                    error "$cell: line $lineno: $first lies outside the subcircuit"
                }
                if {[string match -nocase C* $first]} {
                    lassign [capacitor $words $line $lineno $cell] key farads
                    set total [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] : 0.0}]
                    dict set capacitors $key [expr {$total + $farads}]
                    set touched $key
                } else {
                    set device [device $words $line $lineno $cell]
                    lappend devices $device
                    set touched [dict get $device terminals]
                }
                foreach net $touched {
                    dict set nets $net 1
                }
            }
            .* {
                error "$cell: line $lineno: cannot read '$line'"
            }
            default {
                error "$cell: line $lineno: $first is neither a capacitor nor a transistor"
            }
        }
    }
    if {$state eq "inside"} {
        error "$cell: the subcircuit has no .ends"
    }
    if {![dict size $capacitors] && ![llength $devices]} {
        error "$cell: the netlist holds no devices and no capacitors"
    }
    return [dict create cell $cell capacitors $capacitors devices $devices nets $nets]
}

# PERMUTATION
# Returns the pairs of the *.SYMMETRY line of a CDL, each as {T F}.
proc zu::symmetry::read_permutation {text cell} {
    set found {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 0]] eq "*.SYMMETRY"} {
            lappend found $lineno [lrange $words 1 end]
        }
    }
    if {![llength $found]} {
        error "$cell: the CDL has no *.SYMMETRY line"
    }
    if {[llength $found] > 2} {
        error "$cell: the CDL has more than one *.SYMMETRY line (lines [join [dict keys $found] {, }])"
    }
    lassign $found lineno tokens
    if {![llength $tokens]} {
        error "$cell: CDL line $lineno: the *.SYMMETRY line names no pair"
    }
    set pairs {}
    set seen [dict create]
    foreach token $tokens {
        if {![regexp {^([^:]+):([^:]+)$} $token -> true false]} {
            error "$cell: CDL line $lineno: cannot read the pair '$token'"
        }
        foreach net [list $true $false] {
            if {[dict exists $seen $net]} {
                error "$cell: CDL line $lineno: net $net is mapped twice"
            }
            dict set seen $net 1
        }
        lappend pairs [list $true $false]
    }
    return $pairs
}

# BALANCE
# A pair that the permutation maps onto itself is drawn common-centroid, and each *.BALANCE line
# names one such pair and the nets that its two rails must see alike. Returns the lines, each as
# a dict of line, pair {T F} and nets.
proc zu::symmetry::read_balance {text cell} {
    set form "the line reads *.BALANCE T:F NET ..."
    set lines {}
    set owner [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 0]] ne "*.BALANCE"} continue
        set where "$cell: CDL line $lineno"
        if {[llength $words] < 2} {
            error "$where: the *.BALANCE line names no pair ($form)"
        }
        set token [lindex $words 1]
        if {![regexp {^([^:]+):([^:]+)$} $token -> true false]} {
            error "$where: cannot read the *.BALANCE pair '$token' ($form)"
        }
        if {$true eq $false} {
            error "$where: the *.BALANCE pair $token names net $true twice"
        }
        set nets [lrange $words 2 end]
        if {![llength $nets]} {
            error "$where: the *.BALANCE pair $token is held against no net ($form)"
        }
        foreach net $nets {
            if {[string first : $net] >= 0} {
                error "$where: cannot read the net '$net' of the *.BALANCE pair $token ($form)"
            }
            if {$net in [list $true $false]} {
                error "$where: the *.BALANCE pair $token is held against its own net $net"
            }
            if {[llength [lsearch -all -exact $nets $net]] > 1} {
                error "$where: the *.BALANCE pair $token is held against $net twice"
            }
        }
        foreach net [list $true $false] {
            if {[dict exists $owner $net]} {
                error "$where: net $net is also in the *.BALANCE pair of line [dict get $owner $net]"
            }
            dict set owner $net $lineno
        }
        lappend lines [dict create line $lineno pair [list $true $false] nets $nets]
    }
    return $lines
}

# CELL
proc zu::symmetry::read {netlist cdl cell} {
    set data [read_netlist $netlist $cell]
    set pairs [read_permutation $cdl $cell]
    set image [dict create]
    foreach pair $pairs {
        foreach net $pair {
            if {![dict exists $data nets $net]} {
                error "$cell: net $net of the permutation is not in the netlist"
            }
        }
        lassign $pair true false
        dict set image $true $false
        dict set image $false $true
    }
    dict set data pairs $pairs
    dict set data image $image

    # balanced pairs
    set balance [read_balance $cdl $cell]
    foreach entry $balance {
        set where "$cell: CDL line [dict get $entry line]"
        set pair [dict get $entry pair]
        foreach net $pair {
            if {![dict exists $data nets $net]} {
                error "$where: net $net of the *.BALANCE pair [join $pair :] is not in the netlist"
            }
            foreach moved $pairs {
                if {$net in $moved} {
                    error "$where: net $net of the *.BALANCE pair [join $pair :] is moved by the *.SYMMETRY permutation, in the pair [join $moved :]"
                }
            }
        }
        foreach net [dict get $entry nets] {
            if {![dict exists $data nets $net]} {
                error "$where: the *.BALANCE pair [join $pair :] is held against net $net, which is not in the netlist"
            }
        }
    }
    dict set data balance $balance
    return $data
}

proc zu::symmetry::slurp {path} {
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

proc zu::symmetry::load {cell netlist_path cdl_path} {
    if {![file isfile $netlist_path]} {
        error "$cell: no extracted netlist $netlist_path"
    }
    if {![file isfile $cdl_path]} {
        error "$cell: no CDL file $cdl_path"
    }
    return [read [slurp $netlist_path] [slurp $cdl_path] $cell]
}

proc zu::symmetry::image {data net} {
    if {[dict exists $data image $net]} {
        return [dict get $data image $net]
    }
    return $net
}

# CAPACITANCE

proc zu::symmetry::mirror {data key} {
    return [lsort [lmap net $key {image $data $net}]]
}

proc zu::symmetry::farads {data key} {
    if {[dict exists $data capacitors $key]} {
        return [dict get $data capacitors $key]
    }
    return 0.0
}

# C(net,other) with the net of the pair first.
proc zu::symmetry::label {key net} {
    set other [lindex $key [expr {[lindex $key 0] eq $net}]]
    return "C($net,$other)"
}

# A quiet net is a supply or bias, which does not push a floating rail, so a capacitor between
# it and a net of the permutation is compared with its own, wider tolerance. A quiet net must
# map onto itself, because otherwise a capacitor and its image could fall in different classes.
proc zu::symmetry::quiet_clash {data quiet} {
    foreach pair [dict get $data pairs] {
        foreach net $pair {
            if {$net in $quiet} {
                error "[dict get $data cell]: quiet net $net is also in the permutation, in the pair [join $pair :]"
            }
        }
    }
}

proc zu::symmetry::class {key quiet} {
    foreach net $key {
        if {$net in $quiet} {
            return quiet
        }
    }
    return moving
}

# Returns a dict from class (moving, quiet) to {difference capacitor value image value} in fF for
# the capacitor of that class that touches the pair and differs most from its image. A class that
# no such capacitor falls in is left out, and without quiet nets every capacitor is moving.
# The capacitor on the T side is named first, and the first of equal differences is kept.
proc zu::symmetry::worst {data pair {quiet {}}} {
    lassign $pair true false
    set worst [dict create]
    foreach key [dict keys [dict get $data capacitors]] {
        if {$true ni $key && $false ni $key} continue
        set class [class $key $quiet]
        set mirror [mirror $data $key]
        if {$true ni $key} {
            lassign [list $mirror $key] key mirror
        }
        set value [expr {[farads $data $key] * 1e15}]
        set image_value [expr {[farads $data $mirror] * 1e15}]
        set difference [expr {abs($value - $image_value)}]
        if {![dict exists $worst $class] || $difference > [lindex [dict get $worst $class] 0]} {
            dict set worst $class [list $difference [label $key $true] $value [label $mirror $false] $image_value]
        }
    }
    return $worst
}

proc zu::symmetry::summary {data pair {quiet {}}} {
    quiet_clash $data $quiet
    set cell [dict get $data cell]
    set worst [worst $data $pair $quiet]
    set nets [join $pair { or }]

    # single class
    if {![llength $quiet]} {
        if {![dict exists $worst moving]} {
            return "$cell [join $pair :] worst 0.000 fF: no capacitor touches $nets"
        }
        return [format "%s %s worst %.3f fF: %s %.3f fF, image %s %.3f fF" $cell [join $pair :] {*}[dict get $worst moving]]
    }

    # moving and quiet
    set parts {}
    foreach class {moving quiet} {
        if {![dict exists $worst $class]} {
            lappend parts "worst 0.000 fF to $class nets: no capacitor joins $nets to a $class net"
            continue
        }
        lappend parts [format "worst %.3f fF to %s nets: %s %.3f fF, image %s %.3f fF" \
            [lindex [dict get $worst $class] 0] $class {*}[lrange [dict get $worst $class] 1 end]]
    }
    return "$cell [join $pair :] [join $parts {; }]"
}

# BALANCED PAIRS

# Returns {net value other_value difference} in fF for each net of a *.BALANCE line that a
# capacitor joins to either rail of its pair, in the order of the line.
proc zu::symmetry::balance_differences {data entry} {
    lassign [dict get $entry pair] true false
    set result {}
    foreach net [dict get $entry nets] {
        set key [lsort [list $true $net]]
        set other_key [lsort [list $false $net]]
        if {![dict exists $data capacitors $key] && ![dict exists $data capacitors $other_key]} continue
        set value [expr {[farads $data $key] * 1e15}]
        set other_value [expr {[farads $data $other_key] * 1e15}]
        lappend result [list $net $value $other_value [expr {abs($value - $other_value)}]]
    }
    return $result
}

# The first of equal differences is kept.
proc zu::symmetry::balance_summary {data entry} {
    set cell [dict get $data cell]
    lassign [dict get $entry pair] true false
    set worst {}
    foreach difference [balance_differences $data $entry] {
        if {![llength $worst] || [lindex $difference 3] > [lindex $worst 3]} {
            set worst $difference
        }
    }
    if {![llength $worst]} {
        set nets [dict get $entry nets]
        set listed [lindex $nets end]
        if {[llength $nets] > 1} {
            set listed "[join [lrange $nets 0 end-1] {, }] or $listed"
        }
        return "$cell $true:$false balance worst 0.000 fF: no capacitor joins $true or $false to $listed"
    }
    lassign $worst net value other_value difference
    return [format "%s %s:%s balance worst %.3f fF: C(%s,%s) %.3f fF, C(%s,%s) %.3f fF" \
        $cell $true $false $difference $true $net $value $false $net $other_value]
}

# A cell with a *.BALANCE line cannot be checked without the balance tolerance.
proc zu::symmetry::balance_limit {data text} {
    set cell [dict get $data cell]
    set balance [dict get $data balance]
    if {$text eq ""} {
        if {[llength $balance]} {
            set first [lindex $balance 0]
            error "$cell: CDL line [dict get $first line] balances [join [dict get $first pair] :], but no balance tolerance is given (-balance-tolerance FF)"
        }
        return ""
    }
    if {[catch {capacitance "balance tolerance" $text} value]} {
        error "$cell: $value"
    }
    return $value
}

proc zu::symmetry::balance_failures {data limit} {
    set cell [dict get $data cell]
    set failures {}
    foreach entry [dict get $data balance] {
        lassign [dict get $entry pair] true false
        foreach difference [balance_differences $data $entry] {
            lassign $difference net value other_value difference
            if {$difference <= $limit} continue
            lappend failures [format "%s %s:%s balance outside %.3f fF to %s: C(%s,%s) %.3f fF, C(%s,%s) %.3f fF" \
                $cell $true $false $limit $net $true $net $value $false $net $other_value]
        }
    }
    return $failures
}

# TRANSISTORS

proc zu::symmetry::near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

# Orientations in which other is an image of device: direct keeps drain and source, exchanged swaps them.
proc zu::symmetry::orientations {data device other} {
    variable size_tolerance
    if {[dict get $device model] ne [dict get $other model]} {
        return {}
    }
    foreach key {w l} {
        if {![near [dict get $device $key] [dict get $other $key] $size_tolerance]} {
            return {}
        }
    }
    lassign [lmap net [dict get $device terminals] {image $data $net}] drain gate source bulk
    set fits {}
    if {[dict get $other terminals] eq [list $drain $gate $source $bulk]} {
        lappend fits direct
    }
    if {[dict get $other terminals] eq [list $source $gate $drain $bulk]} {
        lappend fits exchanged
    }
    return $fits
}

# Returns {ratio key value other_key other_value} for ad, as, pd and ps, ratio being the relative difference.
# A junction whose terminal is on the device's bulk is shorted and has no capacitance, and Magic
# gives the whole area of a shared supply diffusion to one of the devices on it, so such a
# junction is not compared.
proc zu::symmetry::areas {device other orientation} {
    set keys {ad as pd ps}
    set other_keys [expr {$orientation eq "direct" ? $keys : {as ad ps pd}}]
    lassign [dict get $device terminals] drain - source bulk
    set result {}
    foreach key $keys other_key $other_keys {
        if {($key in {ad pd} && $drain eq $bulk) || ($key in {as ps} && $source eq $bulk)} continue
        set value [dict get $device $key]
        set other_value [dict get $other $other_key]
        set largest [expr {max(abs($value), abs($other_value))}]
        set ratio [expr {$largest > 0 ? abs($value - $other_value) / $largest : 0.0}]
        lappend result [list $ratio $key $value $other_key $other_value]
    }
    return $result
}

proc zu::symmetry::largest_ratio {areas} {
    return [lindex [lsort -real -decreasing -index 0 $areas] 0]
}

# One-to-one matching of devices onto their images by augmenting paths, searched breadth first so
# that a large netlist does not recurse. Returns the image index of each device, or -1.
proc zu::symmetry::matching {candidates} {
    set count [llength $candidates]
    set matched [lrepeat $count -1]
    set partner [lrepeat $count -1]
    for {set start 0} {$start < $count} {incr start} {
        set queue [list $start]
        set reached [dict create]
        set free -1
        for {set head 0} {$head < [llength $queue] && $free < 0} {incr head} {
            set left [lindex $queue $head]
            foreach right [lindex $candidates $left] {
                if {[dict exists $reached $right]} continue
                dict set reached $right $left
                if {[lindex $partner $right] < 0} {
                    set free $right
                    break
                }
                lappend queue [lindex $partner $right]
            }
        }

        # flip the path
        set right $free
        while {$right >= 0} {
            set left [dict get $reached $right]
            set next [lindex $matched $left]
            lset partner $right $left
            lset matched $left $right
            set right $next
        }
    }
    return $matched
}

# The cell and the permutation pairs that a device's terminals touch, to head its failure line
proc zu::symmetry::device_head {data device} {
    set head [dict get $data cell]
    set terminals [dict get $device terminals]
    foreach pair [dict get $data pairs] {
        lassign $pair true false
        if {$true in $terminals || $false in $terminals} {
            append head " $true:$false"
        }
    }
    return $head
}

proc zu::symmetry::describe {device} {
    return "line [dict get $device line]: [dict get $device name] ([dict get $device text])"
}

proc zu::symmetry::device_failures {data} {
    variable area_tolerance
    set cell [dict get $data cell]
    set devices [dict get $data devices]

    # candidates
    set shaped {}
    set fitting {}
    foreach device $devices {
        set shapes {}
        set fits {}
        set index 0
        foreach other $devices {
            set orientations [orientations $data $device $other]
            if {[llength $orientations]} {
                lappend shapes $index
            }
            foreach orientation $orientations {
                if {[lindex [largest_ratio [areas $device $other $orientation]] 0] <= $area_tolerance} {
                    lappend fits $index
                    break
                }
            }
            incr index
        }
        lappend shaped $shapes
        lappend fitting $fits
    }
    set matched [matching $fitting]

    # A device whose areas differ from its image's leaves the image unmatched too, so the
    # image is not reported a second time.
    set failures {}
    set reported [dict create]
    foreach device $devices shapes $shaped fits $fitting image $matched {
        if {$image >= 0 || [dict exists $reported [dict get $device name]]} continue
        if {![llength $shapes]} {
            lappend failures "[device_head $data $device]: [describe $device] has no image"
        } elseif {![llength $fits]} {
            set other [lindex $devices [lindex $shapes 0]]
            set least {}
            foreach orientation [orientations $data $device $other] {
                set worst [largest_ratio [areas $device $other $orientation]]
                if {![llength $least] || [lindex $worst 0] < [lindex $least 0]} {
                    set least $worst
                }
            }
            lassign $least - key value other_key other_value
            set scale [expr {$key in {ad as} ? 1e12 : 1e6}]
            set unit [expr {$key in {ad as} ? "um2" : "um"}]
            lappend failures [format "%s: line %d: %s has %s %.4f %s and its image %s (line %d) has %s %.4f %s, more than %g%% apart" \
                [device_head $data $device] [dict get $device line] [dict get $device name] $key [expr {$value * $scale}] $unit \
                [dict get $other name] [dict get $other line] $other_key [expr {$other_value * $scale}] $unit \
                [expr {$area_tolerance * 100}]]
            dict set reported [dict get $other name] 1
        } else {
            set taken [lmap index $fits {
                set owner [lsearch -exact -integer $matched $index]
                string cat [dict get [lindex $devices $index] name] " by " [dict get [lindex $devices $owner] name]
            }]
            lappend failures "[device_head $data $device]: [describe $device] has no image of its own: the images that fit it are taken ([join $taken {, }])"
        }
    }
    return $failures
}

# CHECK
# Decimal numbers only, because string is double also takes NaN, Inf and hexadecimal, and the
# value is read by scan, as a leading zero would make it octal.
proc zu::symmetry::capacitance {name text} {
    if {![regexp {^-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        error "$name '$text' is not a capacitance in fF"
    }
    scan $text %g value
    if {$value < 0} {
        error "$name '$text' is negative"
    }
    return $value
}

# Returns the verdict, or fails with one line for each pair and class outside its tolerance, each
# net that a balanced pair sees unequally and each device without an image. Without quiet nets there
# is one class, and the lines do not name it.
proc zu::symmetry::check {data tolerance {quiet {}} {quiet_tolerance ""} {balance_tolerance ""}} {
    set cell [dict get $data cell]

    # tolerances
    set limits [dict create]
    foreach {class name text} [list moving tolerance $tolerance quiet "quiet tolerance" $quiet_tolerance] {
        if {$class eq "quiet" && $text eq ""} continue
        if {[catch {capacitance $name $text} value]} {
            error "$cell: $value"
        }
        dict set limits $class $value
    }
    if {[llength $quiet] && ![dict exists $limits quiet]} {
        error "$cell: the quiet nets [join $quiet {, }] have no quiet tolerance"
    }
    if {![llength $quiet] && [dict exists $limits quiet]} {
        error "$cell: the quiet tolerance $quiet_tolerance fF has no quiet nets"
    }
    quiet_clash $data $quiet
    set balance_limit [balance_limit $data $balance_tolerance]

    # capacitors
    set failures {}
    foreach pair [dict get $data pairs] {
        set worst [worst $data $pair $quiet]
        dict for {class limit} $limits {
            if {![dict exists $worst $class] || [lindex [dict get $worst $class] 0] <= $limit} continue
            set named [expr {[llength $quiet] ? " to $class nets" : ""}]
            lappend failures [format "%s %s outside %.3f fF%s: %s %.3f fF, image %s %.3f fF" \
                $cell [join $pair :] $limit $named {*}[lrange [dict get $worst $class] 1 end]]
        }
    }
    lappend failures {*}[balance_failures $data $balance_limit]
    lappend failures {*}[device_failures $data]
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # verdict
    if {![llength $quiet]} {
        set verdict [format "%s symmetric within %.3f fF" $cell [dict get $limits moving]]
    } else {
        set verdict [format "%s symmetric within %.3f fF (moving) and %.3f fF (quiet)" $cell \
            [dict get $limits moving] [dict get $limits quiet]]
    }
    if {[llength [dict get $data balance]]} {
        set balanced [lmap entry [dict get $data balance] {join [dict get $entry pair] :}]
        append verdict [format ", balanced within %.3f fF (%s)" $balance_limit [join $balanced { }]]
    }
    return $verdict
}

# COMMAND LINE
proc zu::symmetry::quiet_nets {text} {
    if {$text eq ""} {
        error "the quiet net list is empty"
    }
    set nets {}
    foreach net [split $text ,] {
        if {$net eq ""} {
            error "the quiet net list '$text' has an empty name"
        }
        if {![regexp {^[A-Za-z0-9_][^\s,:=()]*$} $net]} {
            error "the quiet net list '$text' holds '$net', which is not a net name"
        }
        if {$net in $nets} {
            error "the quiet net list '$text' names $net twice"
        }
        lappend nets $net
    }
    return $nets
}

# Returns a dict of tolerance, quiet (a list of nets), quiet_tolerance, balance_tolerance and cells.
proc zu::symmetry::options {words} {
    set usage "usage: tclsh cells/lib/symmetry.tcl -tolerance FF ?-quiet NET,NET,... -quiet-tolerance FF? ?-balance-tolerance FF? CELL ..."
    set given [dict create]
    while {[string match -* [lindex $words 0]]} {
        set option [lindex $words 0]
        if {$option ni {-tolerance -quiet -quiet-tolerance -balance-tolerance}} {
            error "unknown option $option\n$usage"
        }
        if {[llength $words] < 2} {
            error "option $option has no value"
        }
        if {[dict exists $given $option]} {
            error "option $option is given twice"
        }
        dict set given $option [lindex $words 1]
        set words [lrange $words 2 end]
    }
    if {![dict exists $given -tolerance] || ![llength $words]} {
        error $usage
    }
    if {[dict exists $given -quiet] && ![dict exists $given -quiet-tolerance]} {
        error "option -quiet is given without -quiet-tolerance"
    }
    if {[dict exists $given -quiet-tolerance] && ![dict exists $given -quiet]} {
        error "option -quiet-tolerance is given without -quiet"
    }

    set options [dict create tolerance [capacitance tolerance [dict get $given -tolerance]] \
        quiet {} quiet_tolerance "" balance_tolerance "" cells $words]
    if {[dict exists $given -quiet]} {
        dict set options quiet [quiet_nets [dict get $given -quiet]]
        dict set options quiet_tolerance [capacitance "quiet tolerance" [dict get $given -quiet-tolerance]]
    }
    if {[dict exists $given -balance-tolerance]} {
        dict set options balance_tolerance [capacitance "balance tolerance" [dict get $given -balance-tolerance]]
    }
    return $options
}

# The tests source this file for its procedures, so cells are checked only when it is run as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {zu::symmetry::options $argv} options]} {
        puts stderr $options
        exit 1
    }
    set status 0
    foreach cell [dict get $options cells] {
        set failed [catch {
            set data [zu::symmetry::load $cell \
                [file join $root build extracted $cell.spice] [file join $root cells $cell.cdl]]
            zu::symmetry::balance_limit $data [dict get $options balance_tolerance]
            foreach pair [dict get $data pairs] {
                puts [zu::symmetry::summary $data $pair [dict get $options quiet]]
            }
            foreach entry [dict get $data balance] {
                puts [zu::symmetry::balance_summary $data $entry]
            }
            puts [zu::symmetry::check $data [dict get $options tolerance] \
                [dict get $options quiet] [dict get $options quiet_tolerance] [dict get $options balance_tolerance]]
        } message]
        if {$failed} {
            puts stderr $message
            set status 1
        }
    }
    exit $status
}
