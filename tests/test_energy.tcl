source [file join $root benches sizing report.tcl]

set energy_files [file join $root build tests energy]
file delete -force $energy_files
file mkdir $energy_files

proc committed_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc device_lines {text} {
    return [regexp -all -inline -line {^XM\S+ .*$} $text]
}

# The relative agreement that the energy cases ask of ngspice.
proc expect_relative {name got want tolerance} {
    if {abs($got - $want) > $tolerance * abs($want)} {
        error "$name is $got, expected $want within [expr {100 * $tolerance}] %"
    }
}

# LOAD VARIANTS

case "energy: the default cell netlist holds MC1 and MC2 exactly as the CDL" {
    set want {}
    foreach cell $zu::sizing::logic_cells {
        foreach line [split [committed_text [file join $root cells $cell.cdl]] \n] {
            if {[string match "MC*" $line]} {
                lappend want X$line
            }
        }
    }
    expect_equal [llength $want] 8
    set lines [device_lines [zu::sizing::cell_netlist]]
    expect_equal [lsearch -all -inline -regexp $lines {^XMC}] $want
}

case "energy: the swapped variant puts a pMOS on VDD in zu_pbuf and an nMOS on VSS in zu_nbuf" {
    set lines [device_lines [zu::sizing::cell_netlist swapped]]
    expect_equal [lsearch -all -inline -regexp $lines {^XMC}] [list \
        "XMC1 VDD Y_F VDD VDD sg13_lv_pmos m=1 w=500.00n l=480.00n ng=1" \
        "XMC2 VDD Y_T VDD VDD sg13_lv_pmos m=1 w=500.00n l=480.00n ng=1" \
        "XMC1 VSS Y_F VSS VSS sg13_lv_nmos m=1 w=500.00n l=480.00n ng=1" \
        "XMC2 VSS Y_T VSS VSS sg13_lv_nmos m=1 w=500.00n l=480.00n ng=1"]
}

case "energy: the variant without load devices keeps every other device of the two buffers" {
    set text [zu::sizing::cell_netlist]
    set default [device_lines [string range $text 0 [string first ".SUBCKT zu_nxor2" $text]-1]]
    expect_equal [device_lines [zu::sizing::cell_netlist none]] [lsearch -all -inline -not -regexp $default {^XMC}]
}

foreach variant [dict keys $zu::sizing::load_variants] {
    case "energy: the committed cell netlist of the variant $variant is what the generator writes" {
        expect_equal [committed_text [file join $zu::sizing::here cells_mc_$variant.inc]] [zu::sizing::cell_netlist $variant]
    }
}

case "energy: an unknown variant fails" {
    expect_error "no load variant 'wide', expected one of none, planned, swapped" { zu::sizing::cell_netlist wide }
}

case "energy: a cell without MC2 fails" {
    lassign [zu::cdl::read [file join $root cells zu_pbuf.cdl] zu_pbuf] ports devices
    set devices [lsearch -all -inline -not -index 0 $devices MC2]
    expect_error "zu_pbuf has the load devices 'MC1', expected MC1 and MC2" { zu::sizing::replace_loads zu_pbuf $devices none }
}

case "energy: a load device of an unknown type fails" {
    lassign [zu::cdl::read [file join $root cells zu_nbuf.cdl] zu_nbuf] ports devices
    expect_error "load device of zu_nbuf has the type 'nmoscap', expected nmos or pmos" {
        zu::sizing::replace_loads zu_nbuf $devices {nmoscap 0.50 0.48}
    }
}

case "energy: a load device of width zero fails" {
    lassign [zu::cdl::read [file join $root cells zu_nbuf.cdl] zu_nbuf] ports devices
    expect_error "load device size '0' is not a positive number of um" { zu::sizing::replace_loads zu_nbuf $devices {pmos 0 0.48} }
}

case "energy: sizes are written in n below 1 um and in u from 1 um" {
    expect_equal [zu::sizing::cdl_size 0.999] 999.00n
    expect_equal [zu::sizing::cdl_size 1.0] 1.00u
}

case "energy: every study deck is its corner's long1 deck with another cell netlist and the recovery measures" {
    foreach corner {typ_200 slow_100} {
        set plain [split [committed_text [file join $zu::sizing::here long1_$corner.sp]] \n]
        foreach variant [dict keys $zu::sizing::load_variants] {
            set study [split [committed_text [file join $zu::sizing::here long1_mc_${variant}_$corner.sp]] \n]
            expect_equal [lrange $study 4 6] [list ".include cells_mc_$variant.inc" ".include long1.inc" ".include recovery.inc"]
            expect_equal [lreplace $study 4 6 ".include zuphase_cells.spice" ".include long1.inc"] [lreplace $plain 0 0 [lindex $study 0]]
        }
    }
}

# MEASURED STAGES

case "energy: only the last four chain stages and their route to VPC are on the measured branch" {
    foreach fanout {1 2} {
        set text [zu::sizing::long_inc $fanout]
        expect_equal [regexp -all -inline -line {^X\S+ .* vdd_e vss vpc_e vbp_e vbn_e \S+$} $text] \
            [regexp -all -inline -line {^X1[3-6] .*$} $text]
        expect_equal [regexp -all -line {^X.* vdd vss vpc vbp vbn \S+$} $text] [expr {$fanout == 2 ? 31 : 14}]
        expect_equal [regexp -all -inline -line {^CV\S+ \S+ vpc_e .*$} $text] [regexp -all -inline -line {^CVS1[3-6][TF] .*$} $text]
    }
}

case "energy: the long chain integrates 12 periods from 10 T over 4 gates" {
    set text [zu::sizing::long_inc 1]
    expect_equal [regexp -all -inline -line {^\.meas tran energy_\w+ integ .*$} $text] [list \
        ".meas tran energy_vdd integ par('v(vdd_e)*i(vdde)/48') from={10*per} to={22*per}" \
        ".meas tran energy_vpc integ par('v(vpc_e)*i(vpce)/48') from={10*per} to={22*per}" \
        ".meas tran energy_vbp integ par('v(vbp_e)*i(vbpe)/48') from={10*per} to={22*per}" \
        ".meas tran energy_vbn integ par('v(vbn_e)*i(vbne)/48') from={10*per} to={22*per}"]
    expect_equal [regexp -all -line {^V(DD|PC|BP|BN)E (vdd|vpc|vbp|vbn) \2_e 0$} $text] 4
}

case "energy: measures over no gates fail" {
    expect_error "energy measures need whole numbers of gates and periods, got 0 and 12" { zu::sizing::energy_measures 0 10 12 }
}

case "energy: measures over half a period fail" {
    expect_error "energy measures need whole numbers of gates and periods, got 4 and 0.5" { zu::sizing::energy_measures 4 10 0.5 }
}

# LOG AND REPORT

case "energy: an integral is read from its log line with its interval" {
    set measures [zu::sizing::read_measures "energy_vpc          =   3.41027e-15 from=  5.00000e-08 to=  1.10000e-07\n"]
    expect_near [zu::sizing::measure $measures energy_vpc] 3.41027e-15 1e-21
}

case "energy: a maximum is read from its log line with its time" {
    set measures [zu::sizing::read_measures "recovery_p_high     =  1.123459e+00 at=  9.285250e-08\n"]
    expect_near [zu::sizing::measure $measures recovery_p_high] 1.123459
}

case "energy: an integral line cut after its start fails" {
    expect_error "line 1 of the log starts as a measure but cannot be read: *" {
        zu::sizing::read_measures "energy_vpc          =   3.41027e-15 from=  5.00000e-08\n"
    }
}

set energy_measures {energy_vdd 4.9513e-15 energy_vpc -3.4103e-15 energy_vbp 2.0e-18 energy_vbn -1.0e-18}

case "energy: the report adds the parts and keeps the sign of the energy returned to VPC" {
    expect_equal [zu::sizing::energy_line $energy_measures] \
        "    energy 1.542 fJ per gate and cycle: VDD 4.951, VPC -3.410, VBP and VBN 0.001"
}

case "energy: a log without energy_vbn fails" {
    expect_error "the log has no measure energy_vbn" { zu::sizing::energy_line [dict remove $energy_measures energy_vbn] }
}

case "energy: a garbled energy_vpc fails" {
    expect_error "measure energy_vpc has the value '3.41x-15', which is not a number" {
        zu::sizing::energy_line [dict replace $energy_measures energy_vpc 3.41x-15]
    }
}

case "energy: a failed energy_vdd fails" {
    expect_error "measure energy_vdd failed in ngspice" { zu::sizing::energy_line [dict replace $energy_measures energy_vdd failed] }
}

case "energy: a long chain log without energy measures fails in the deck report" {
    set dir [file join $energy_files long1_typ_200]
    file mkdir $dir
    set lines {}
    foreach {name value} {margin16_02 0.41 margin16_03 0.42 least 0.41 steady 0.41} {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    zu::sizing::write_file [file join $dir ngspice.log] [join $lines \n]\n
    expect_error "the log has no measure energy_vdd" { zu::sizing::deck_report long1_typ_200 [file join $dir ngspice.log] }
}

# TOLERANCE OF THE ANALYTIC CASES

case "energy: a value 0.99 % above the expected one agrees within 1 %" {
    expect_relative e 1.0099e-15 1e-15 0.01
}

case "energy: a value 1.01 % above the expected one fails" {
    expect_error "e is 1.0101e-15, expected 1e-15 within 1.0 %" { expect_relative e 1.0101e-15 1e-15 0.01 }
}

case "energy: a value 1.01 % below a negative expected one fails" {
    expect_error "e is -9.899e-16, expected -1e-15 within 1.0 %" { expect_relative e -9.899e-16 -1e-15 0.01 }
}

case "energy: a value of the wrong sign fails" {
    expect_error "e is -1e-15, expected 1e-15 within 1.0 %" { expect_relative e -1e-15 1e-15 0.01 }
}

# ANALYTIC CASE IN NGSPICE
# Over whole periods in steady state an RC on VA (1 - cos wt) loses pi w R C^2 VA^2 / (1 + (w R C)^2),
# the 1 pF alone nets zero, and a resistor on a DC source takes V^2 T / R. Here 2 gates and 4 periods.
case "energy: the measures of an RC, a capacitor and resistors on the supplies match their analytic values within 1 %" {
    set dir [file join $energy_files rc]
    file mkdir $dir
    file copy -force [file join $root tests cases energy_rc.sp] $dir
    zu::sizing::write_file [file join $dir energy.inc] [join [zu::sizing::energy_measures 2 2 4] \n]\n
    set measures [zu::sizing::read_log [zu::sizing::run_ngspice $dir energy_rc.sp]]

    set pi [expr {acos(-1)}]
    set period 5e-9
    set omega [expr {2 * $pi / $period}]
    set rc [expr {1e3 * 100e-15}]
    set expected [dict create \
        energy_vpc [expr {$pi * $omega * 1e3 * 100e-15 * 100e-15 * 0.6 * 0.6 / (1 + ($omega * $rc) ** 2) / 2}] \
        energy_vdd [expr {1.2 * 1.2 / 100e3 * $period / 2}] \
        energy_vbp [expr {0.5 * 0.5 / 1e6 * $period / 2}] \
        energy_vbn [expr {0.5 * (0.5 - 1.2) / 2e6 * $period / 2}]]
    dict for {name want} $expected {
        expect_relative $name [zu::sizing::measure $measures $name] $want 0.01
    }
}
