# TEST GDS FILES

set implant_build [file join $root build tests implant]
file mkdir $implant_build
set implant_limits {0.96 1.76 3.60 -0.18 0.18 0.07}   ;# two sites, band and tie of the template

proc implant_gds {args} {
    global root
    exec [zu::python] [file join $root tests cases implant_gds.py] {*}$args
}

proc run_implant {args} {
    global root
    set status 0
    if {[catch {exec [zu::python] [file join $root cells lib implant.py] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "implant.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc expect_implant_refusal {result message} {
    lassign $result status output
    if {$status == 0} {
        error "implant.py exited 0"
    }
    expect_equal $output $message
}

proc expect_implant_done {result} {
    lassign $result status output
    expect_equal $output ""
    expect_equal $status 0
}

# CLEAN CELLS

case "implant: a clean cell gets exactly the band and the tie pSD" {
    set gds [file join $implant_build clean.gds]
    implant_gds write $gds zu_x 0.20 1.84 0.76 3.46 -0.03 -0.18 0.99 0.18
    expect_implant_done [run_implant $gds zu_x {*}$implant_limits]
    expect_equal [implant_gds psd $gds zu_x] [join {
        "-0.070 -0.180 1.030 0.180"
        "-0.030 -0.180 0.990 0.180"
        "-0.070 1.760 1.030 3.600"
        "0.200 1.840 0.760 3.460"
    } "\n"]
}

foreach {label box} {
    "the top of the band"          {0.20 3.40 0.76 3.60}
    "the bottom of the band"       {0.20 1.76 0.76 2.00}
    "the top of the tie strip"     {0.00 -0.10 0.96 0.18}
    "the bottom of the tie strip"  {0.00 -0.18 0.96 0.10}
    "the left overhang"            {-0.07 2.00 0.50 3.00}
    "the right overhang"           {0.50 2.00 1.03 3.00}
} {
    case "implant: pSD up to $label is accepted" {
        set gds [file join $implant_build inside.gds]
        implant_gds write $gds zu_x {*}$box
        expect_implant_done [run_implant $gds zu_x {*}$implant_limits]
    }
}

case "implant: edges one grid step apart and no overhang are accepted" {
    set gds [file join $implant_build narrow.gds]
    implant_gds write $gds zu_x
    expect_implant_done [run_implant $gds zu_x 0.005 1.760 1.765 -0.005 0 0]
    expect_equal [implant_gds psd $gds zu_x] "0.000 -0.005 0.005 0.000\n0.000 1.760 0.005 1.765"
}

# STRAY PSD

foreach {label box place} {
    "one grid step above the band"       {0.20 3.40 0.76 3.605}   "x 0.200 to 0.760, y 3.600 to 3.605"
    "one grid step below the band"       {0.20 1.755 0.76 2.00}   "x 0.200 to 0.760, y 1.755 to 1.760"
    "one grid step above the tie strip"  {0.00 -0.10 0.96 0.185}  "x 0.000 to 0.960, y 0.180 to 0.185"
    "one grid step below the tie strip"  {0.00 -0.185 0.96 0.10}  "x 0.000 to 0.960, y -0.185 to -0.180"
    "one grid step past the left overhang"  {-0.075 2.00 0.50 3.00} "x -0.075 to -0.070, y 2.000 to 3.000"
    "one grid step past the right overhang" {0.50 2.00 1.035 3.00}  "x 1.030 to 1.035, y 2.000 to 3.000"
    "over the nMOS row"                  {0.20 0.48 0.76 1.44}    "x 0.200 to 0.760, y 0.480 to 1.440"
    "over the NWell tie"                 {0.00 3.63 0.96 3.93}    "x 0.000 to 0.960, y 3.630 to 3.930"
} {
    case "implant: pSD $label is refused" {
        set gds [file join $implant_build stray.gds]
        implant_gds write $gds zu_x {*}$box
        expect_implant_refusal [run_implant $gds zu_x {*}$implant_limits] \
            "implant: zu_x has pSD outside the band and the tie strip:\n  $place"
        expect_equal [implant_gds psd $gds zu_x] [format "%.3f %.3f %.3f %.3f" {*}$box]
    }
}

case "implant: two stray pieces are both named, lowest first" {
    set gds [file join $implant_build stray.gds]
    implant_gds write $gds zu_x 0.20 3.40 0.76 3.605 0.00 -0.185 0.96 0.10
    expect_implant_refusal [run_implant $gds zu_x {*}$implant_limits] [join {
        "implant: zu_x has pSD outside the band and the tie strip:"
        "  x 0.000 to 0.960, y -0.185 to -0.180"
        "  x 0.200 to 0.760, y 3.600 to 3.605"
    } "\n"]
}

# FILES

case "implant: a GDS without the cell is refused" {
    set gds [file join $implant_build other.gds]
    implant_gds write $gds zu_x
    expect_implant_refusal [run_implant $gds zu_y {*}$implant_limits] "implant: $gds has no cell zu_y"
}

case "implant: a missing GDS is refused" {
    set gds [file join $implant_build missing.gds]
    file delete $gds
    expect_implant_refusal [run_implant $gds zu_x {*}$implant_limits] \
        "implant: cannot read $gds: No such file or directory"
}

case "implant: a text file is not a GDS" {
    set gds [file join $implant_build text.gds]
    set handle [open $gds w]
    puts $handle "magic\ntech ihp-sg13g2\n<< end >>"
    close $handle
    expect_implant_refusal [run_implant $gds zu_x {*}$implant_limits] "implant: $gds is not a GDS file"
}

case "implant: a GDS cut short is refused" {
    set gds [file join $implant_build cut.gds]
    implant_gds write $gds zu_x 0.20 1.84 0.76 3.46
    set handle [open $gds rb]
    set data [read $handle]
    close $handle
    set handle [open $gds wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    expect_implant_refusal [run_implant $gds zu_x {*}$implant_limits] "implant: $gds is a damaged GDS file"
}

# ARGUMENTS

set implant_usage "GDS CELL WIDTH BAND_LOW BAND_HIGH TIE_LOW TIE_HIGH OVERHANG, in um"

# Each case has a readable GDS, so only the argument under test can be refused.
proc implant_clean_gds {} {
    global implant_build
    set gds [file join $implant_build arguments.gds]
    implant_gds write $gds zu_x
    return $gds
}

foreach count {0 7 9} {
    case "implant: $count arguments are refused" {
        set arguments [lrange [list [implant_clean_gds] zu_x {*}$implant_limits extra] 0 [expr {$count - 1}]]
        expect_implant_refusal [run_implant {*}$arguments] "implant: takes 8 arguments ($implant_usage), got $count"
    }
}

foreach {index name word} {
    0 WIDTH wide  1 BAND_LOW wide  2 BAND_HIGH wide  3 TIE_LOW wide  4 TIE_HIGH wide  5 OVERHANG wide
    0 WIDTH nan  5 OVERHANG inf  2 BAND_HIGH 1.2x
} {
    case "implant: $name '$word' is refused" {
        set numbers [lreplace $implant_limits $index $index $word]
        expect_implant_refusal [run_implant [implant_clean_gds] zu_x {*}$numbers] \
            "implant: $name must be a number, got '$word'"
    }
}

foreach {label numbers message} {
    "a width of 0"             {0 1.76 3.60 -0.18 0.18 0.07}      "WIDTH must be above 0, got '0'"
    "a negative overhang"      {0.96 1.76 3.60 -0.18 0.18 -0.005} "OVERHANG must not be negative, got '-0.005'"
    "a band upside down"       {0.96 3.60 1.76 -0.18 0.18 0.07}   "BAND_LOW 3.60 is not below BAND_HIGH 1.76"
    "a band of no height"      {0.96 1.76 1.76 -0.18 0.18 0.07}   "BAND_LOW 1.76 is not below BAND_HIGH 1.76"
    "a tie strip upside down"  {0.96 1.76 3.60 0.18 -0.18 0.07}   "TIE_LOW 0.18 is not below TIE_HIGH -0.18"
    "a tie strip of no height" {0.96 1.76 3.60 0.18 0.18 0.07}    "TIE_LOW 0.18 is not below TIE_HIGH 0.18"
} {
    case "implant: $label is refused" {
        expect_implant_refusal [run_implant [implant_clean_gds] zu_x {*}$numbers] "implant: $message"
    }
}
