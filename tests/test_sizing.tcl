source [file join $root benches sizing sizing.tcl]

set sizing_files [file join $root build tests sizing files]
file delete -force $sizing_files
file mkdir $sizing_files

proc sizing_file {name text} {
    global sizing_files
    set path [file join $sizing_files $name]
    zu::sizing::write_file $path $text
    return $path
}

proc committed {name {folder ""}} {
    if {$folder eq ""} {
        set folder $zu::sizing::here
    }
    set file [open [file join $folder $name]]
    set text [read $file]
    close $file
    return $text
}

# GENERATOR

case "sizing: the committed chain deck is what the generator writes" {
    expect_equal [committed chain.inc] [zu::sizing::chain_inc]
}

foreach kind {p n} {
    case "sizing: the committed $kind stack deck is what the generator writes" {
        expect_equal [committed stack_$kind.inc] [zu::sizing::stack_inc $kind]
    }
}

foreach fanout {1 2 4} {
    case "sizing: the committed long chain deck with a fan-out of $fanout is what the generator writes" {
        expect_equal [committed long$fanout.inc] [zu::sizing::long_inc $fanout]
    }
}

case "sizing: the committed rail-to-rail load of the long chain is what the generator writes" {
    expect_equal [committed long1_pair.inc] [zu::sizing::long_pair_inc 1]
}

case "sizing: the rail-to-rail capacitance joins the two rails of every output and nothing else" {
    set text [zu::sizing::long_pair_inc 1]
    set outputs [expr {$zu::sizing::long_stages + 2}]
    expect_equal [regexp -all -line {^CP(\S+) (\S+)_t \2_f \{c_pair\}$} $text] $outputs
    expect_equal [regexp -all -line {^C} $text] $outputs
    expect_equal [regexp -line {^CPS16 s16_t s16_f } $text] 1
}

case "sizing: the committed planted asymmetry of the long chain is what the generator writes" {
    expect_equal [committed long1_skew.inc] [zu::sizing::long_skew_inc 1]
}

case "sizing: every stage of the long chain has its own fan-out and route load" {
    set stages $zu::sizing::long_stages
    foreach fanout {1 2 4} {
        set text [zu::sizing::long_inc $fanout]
        set outputs [expr {$stages + 2 + ($stages + 1) * ($fanout - 1)}]
        expect_equal [regexp -all -line {^X\d+ s\d+_t s\d+_f \S+_t \S+_f } $text] [expr {$stages + 1}]
        expect_equal [regexp -all -line {^XL\d+(_\d)? } $text] [expr {($stages + 1) * ($fanout - 1)}]
        expect_equal [regexp -all -line {^CG\S+ \S+ vss \{c_ground\}$} $text] [expr {2 * $outputs}]
        expect_equal [regexp -all -line {^CV\S+ \S+ vpc(?:_e)? \{c_vpc\}$} $text] [expr {2 * $outputs}]
    }
}

case "sizing: with a fan-out of four, three more buffers of the same type read every stage output" {
    set text [zu::sizing::long_inc 4]
    expect_equal [regexp -all -line {^XL5(_[23])? s4_t s4_f side5(_[23])?_t side5(_[23])?_f vdd vss vpc vbp vbn zu_pbuf$} $text] 3
    expect_equal [regexp -all -line {^XL16(_[23])? s15_t s15_f \S+ \S+ vdd vss vpc vbp vbn zu_nbuf$} $text] 3
    expect_equal [regexp -all -line {^CGSIDE5_3[TF] side5_3_[tf] vss \{c_ground\}$} $text] 2
}

case "sizing: the long chain alternates P and N from an N driver" {
    set text [zu::sizing::long_inc 1]
    expect_equal [regexp -line {^X0 in_t in_f s0_t s0_f .* zu_nbuf$} $text] 1
    expect_equal [regexp -line {^X1 s0_t s0_f s1_t s1_f .* zu_pbuf$} $text] 1
    expect_equal [regexp -line "^X$zu::sizing::long_stages \\S+ \\S+ s${zu::sizing::long_stages}_t .* zu_nbuf\$" $text] 1
}

case "sizing: the steady-state margin is the least of the last four stages" {
    set text [zu::sizing::long_inc 2]
    set last $zu::sizing::long_stages
    set names {}
    for {set s [expr {$last - 3}]} {$s <= $last} {incr s} {
        lappend names least$s
    }
    expect_equal [lsearch -exact [split $text \n] ".meas tran steady param='[zu::sizing::nest min $names]'"] [expr {[llength [split $text \n]] - 2}]
}

case "sizing: a long chain with a fan-out of five fails" {
    expect_error "the long chain has a fan-out of 1 to 4, not 5" { zu::sizing::long_inc 5 }
}

case "sizing: a long chain with a fan-out of zero fails" {
    expect_error "the long chain has a fan-out of 1 to 4, not 0" { zu::sizing::long_inc 0 }
}

case "sizing: a long chain with a garbled fan-out fails" {
    expect_error "the long chain has a fan-out of 1 to 4, not 4x" { zu::sizing::long_inc 4x }
}

# GATE CHAINS

foreach cell [dict keys $zu::sizing::gates] {
    foreach fanout {1 2} {
        case "sizing: the committed chain of $cell with a fan-out of $fanout is what the generator writes" {
            expect_equal [committed [zu::sizing::gate_name $cell $fanout].inc] [zu::sizing::gate_inc $cell $fanout]
        }
    }
}

case "sizing: the committed planted asymmetry of zu_nxor2 is what the generator writes" {
    expect_equal [committed nxor2_skew.inc] [zu::sizing::gate_skew_inc zu_nxor2]
}

# The truth tables are written out here instead of taken from the generator.
set truth {
    zu_nxor2 {00 0 01 1 10 1 11 0}
    zu_pmaj3 {000 0 001 0 010 0 011 1 100 0 101 1 110 1 111 1}
}

case "sizing: the new cells give the values of their truth tables" {
    dict for {cell table} $truth {
        dict for {vector value} $table {
            expect_equal "$cell $vector [zu::sizing::gate_value $cell $vector]" "$cell $vector $value"
        }
    }
}

case "sizing: a vector one input too long fails" {
    expect_error "'101' is not a vector of the inputs AB of zu_nxor2" { zu::sizing::gate_value zu_nxor2 101 }
}

case "sizing: a garbled vector fails" {
    expect_error "'1x1' is not a vector of the inputs ABC of zu_pmaj3" { zu::sizing::gate_value zu_pmaj3 1x1 }
}

case "sizing: a cell without a gate chain fails" {
    expect_error "no gate chain for zu_pbuf, expected one of zu_nxor2, zu_pmaj3" { zu::sizing::gate_inc zu_pbuf 1 }
}

# Each margin of the new cell's stage is read back with its vector and checked against the truth table.
case "sizing: every vector of each new cell is judged after both output values, with the sign of its truth table" {
    dict for {cell table} $truth {
        set stage [dict get [zu::sizing::gate $cell] stage]
        set text [zu::sizing::gate_inc $cell 1]
        set seen [dict create]
        set previous ""
        foreach {- bit vector sign} [regexp -all -inline -line "^\\.meas tran margin${stage}_(\\d\\d)_(\[01\]+) param='(-?)swing${stage}_\\1'\$" $text] {
            expect_equal "$cell $vector [expr {$sign eq "" ? 1 : 0}]" "$cell $vector [dict get $table $vector]"
            if {$previous ne ""} {
                dict incr seen "$previous $vector"
            }
            set previous [dict get $table $vector]
        }
        expect_equal [dict size $seen] [expr {2 * [dict size $table]}]
    }
}

case "sizing: the stages before a new cell follow input A and the stages after it the cell's output" {
    set text [zu::sizing::gate_inc zu_pmaj3 2]
    # bit 06 is ABC=011, so A is 0 and the output is 1
    expect_equal [regexp -line {^\.meas tran margin2_06 param='-swing2_06'$} $text] 1
    expect_equal [regexp -line {^\.meas tran margin3_06_011 param='swing3_06'$} $text] 1
    expect_equal [regexp -line {^\.meas tran margin4_06 param='swing4_06'$} $text] 1
}

# The judged vectors of zu_pmaj3 hold each pair once, and its flush ends in 110 before the first judged 000.
case "sizing: a pattern one pair short of full cover fails, although the flush holds that pair" {
    set vectors [dict get [zu::sizing::gate zu_pmaj3] vectors]
    expect_equal [lrange $vectors 1 2] {110 000}
    expect_error "the pattern of zu_pmaj3 never judges the vector ABC=000 after an output of 1" {
        zu::sizing::check_pattern zu_pmaj3 [lrange $vectors 0 end-1]
    }
    zu::sizing::check_pattern zu_pmaj3 $vectors
}

case "sizing: a pattern of flush vectors alone fails" {
    expect_error "the pattern of zu_nxor2 has no judged vector" { zu::sizing::check_pattern zu_nxor2 {00 11} }
}

case "sizing: every input of a new cell comes from a cell of the other type, down chains of one depth" {
    foreach cell [dict keys $zu::sizing::gates] {
        set gate [zu::sizing::gate $cell]
        set stage [dict get $gate stage]
        set text [zu::sizing::gate_inc $cell 1]
        regexp -line "^X$stage (.*) s${stage}_t s${stage}_f vdd vss vpc vbp vbn $cell\$" $text -> pins
        expect_equal [llength $pins] [expr {2 * [llength [dict get $gate inputs]]}]
        set kind [string index $cell 3]
        foreach {true false} $pins {
            set net [string range $true 0 end-2]
            expect_equal [regexp -all -line "^X\\S+ \\S+ \\S+ ${net}_t ${net}_f vdd vss vpc vbp vbn zu_\[pn\]buf\$" $text] 1
            regexp -line "^X\\S+ \\S+ \\S+ ${net}_t ${net}_f vdd vss vpc vbp vbn zu_(\[pn\])buf\$" $text -> driver
            expect_equal "$net $driver" "$net [expr {$kind eq "p" ? "n" : "p"}]"
            expect_equal [string index $net end] [expr {$stage - 1}]
        }
        foreach input [dict get $gate inputs] {
            set node in_[string tolower $input]
            expect_equal [regexp -line "^X\\S*0 ${node}_t ${node}_f \\S+ \\S+ vdd vss vpc vbp vbn zu_nbuf\$" $text] 1
        }
    }
}

case "sizing: a fan-out of two adds one reader of the next stage's type, and c_out sits only on the cell's output" {
    foreach cell [dict keys $zu::sizing::gates] {
        set stage [dict get [zu::sizing::gate $cell] stage]
        set next [expr {$stage % 2 ? "zu_nbuf" : "zu_pbuf"}]
        foreach fanout {1 2} {
            set text [zu::sizing::gate_inc $cell $fanout]
            expect_equal [regexp -all -line "^X\\S+ s${stage}_t s${stage}_f \\S+ \\S+ vdd vss vpc vbp vbn $next\$" $text] $fanout
            expect_equal [regexp -all -inline -line {^\S+ \S+ \S+ \{c_out\}$} $text] \
                [list "CGS${stage}T s${stage}_t vss {c_out}" "CGS${stage}F s${stage}_f vss {c_out}"]
        }
    }
}

case "sizing: a gate chain with a fan-out of three fails" {
    expect_error "the gate chain has a fan-out of 1 or 2 or the load class1, not 3" { zu::sizing::gate_inc zu_nxor2 3 }
}

case "sizing: a gate chain with a fan-out of zero fails" {
    expect_error "the gate chain has a fan-out of 1 or 2 or the load class1, not 0" { zu::sizing::gate_inc zu_pmaj3 0 }
}

case "sizing: a gate chain with a garbled fan-out fails" {
    expect_error "the gate chain has a fan-out of 1 or 2 or the load class1, not 2x" { zu::sizing::gate_inc zu_pmaj3 2x }
}

# The stage of a cell is changed for one case and put back.
proc with_stage {cell stage body} {
    set kept $zu::sizing::gates
    dict set zu::sizing::gates $cell stage $stage
    set failed [catch {uplevel 1 $body} message]
    set zu::sizing::gates $kept
    if {$failed} {
        error $message
    }
}

case "sizing: a P cell at the N stage 2 fails" {
    expect_error "zu_pmaj3 cannot sit at stage 2, because stages 2 and 3 hold an N and a P cell" {
        with_stage zu_pmaj3 2 { zu::sizing::gate_inc zu_pmaj3 1 }
    }
}

case "sizing: a P cell at stage 1, before the limit, and an N cell at stage 4, past it, fail" {
    expect_error "zu_pmaj3 cannot sit at stage 1, because stages 2 and 3 hold an N and a P cell" {
        with_stage zu_pmaj3 1 { zu::sizing::gate_inc zu_pmaj3 1 }
    }
    expect_error "zu_nxor2 cannot sit at stage 4, because stages 2 and 3 hold an N and a P cell" {
        with_stage zu_nxor2 4 { zu::sizing::gate_inc zu_nxor2 1 }
    }
}

case "sizing: the planted capacitance of zu_nxor2 runs from A_T alone to each net of its balance line" {
    expect_equal [regexp -line {^\*\.BALANCE A_T:A_F Y_T Y_F VPC$} [committed zu_nxor2.cdl [file join $root cells]]] 1
    set text [zu::sizing::gate_skew_inc zu_nxor2]
    expect_equal [regexp -all -inline -line {^C.*$} $text] [list \
        "CKAYT s1_t s2_t {c_skew_y_t}" "CKAYF s1_t s2_f {c_skew_y_f}" "CKAVPC s1_t vpc {c_skew_vpc}"]
    expect_equal [regexp -line {^X2 s1_t s1_f b1_t b1_f s2_t s2_f vdd vss vpc vbp vbn zu_nxor2$} [zu::sizing::gate_inc zu_nxor2 1]] 1
}

# A copy of the CDL of zu_nxor2 with its balance line replaced.
proc balance_cdl {line} {
    global root
    set text [committed zu_nxor2.cdl [file join $root cells]]
    if {![regsub -line {^\*\.BALANCE .*$} $text $line text]} {
        error "zu_nxor2.cdl has no *.BALANCE line"
    }
    return [sizing_file zu_nxor2.cdl $text]
}

case "sizing: a balance line on B plants on the rail of B's own chain" {
    expect_equal [regexp -all -inline -line {^C.*$} [zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE B_T:B_F VPC"]]] \
        [list "CKBVPC b1_t vpc {c_skew_vpc}"]
}

case "sizing: a cell without a balance line has no planted asymmetry" {
    expect_error "zu_pmaj3 has 0 *.BALANCE lines in its CDL, expected one" { zu::sizing::gate_skew_inc zu_pmaj3 }
}

case "sizing: a balance line without nets fails" {
    expect_error "the *.BALANCE line of zu_nxor2, 'A_T:A_F', does not name a pair X_T:X_F and its nets" {
        zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE A_T:A_F"]
    }
}

case "sizing: a balance line whose rails belong to two inputs fails" {
    expect_error "the *.BALANCE line of zu_nxor2, 'A_T:B_F Y_T', does not name a pair X_T:X_F and its nets" {
        zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE A_T:B_F Y_T"]
    }
}

case "sizing: a balance line on an input that the cell lacks fails" {
    expect_error "zu_nxor2 has no input C" { zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE C_T:C_F Y_T"] }
}

case "sizing: a balance net inside the cell or on the pair itself fails" {
    expect_error "the *.BALANCE net nsrc of zu_nxor2 is not another port of the cell, so the chain cannot reach it" {
        zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE A_T:A_F Y_T nsrc"]
    }
    expect_error "the *.BALANCE net A_F of zu_nxor2 is not another port of the cell, so the chain cannot reach it" {
        zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE A_T:A_F A_F"]
    }
}

case "sizing: two balance lines fail" {
    expect_error "zu_nxor2 has 2 *.BALANCE lines in its CDL, expected one" {
        zu::sizing::gate_skew_inc zu_nxor2 [balance_cdl "*.BALANCE A_T:A_F Y_T\n*.BALANCE A_T:A_F VPC"]
    }
}

case "sizing: the cell under test is wired by the port order of its CDL" {
    set text [committed zu_nxor2.cdl [file join $root cells]]
    set text [string map {".SUBCKT zu_nxor2 A_T A_F B_T B_F Y_T" ".SUBCKT zu_nxor2 B_T B_F A_T A_F Y_T"} $text]
    expect_equal [lindex [zu::sizing::gate_pins zu_nxor2 [sizing_file zu_nxor2.cdl $text]] 1] \
        {b1_t b1_f s1_t s1_f s2_t s2_f vdd vss vpc vbp vbn}
}

case "sizing: a port that the gate chain cannot connect fails" {
    set text [string map {" VBP VBN\n" " VBP VBN VSW\n"} [committed zu_nxor2.cdl [file join $root cells]]]
    expect_error "zu_nxor2 has the port VSW, which the gate chain cannot connect" {
        zu::sizing::gate_pins zu_nxor2 [sizing_file zu_nxor2.cdl $text]
    }
}

case "sizing: the default cell netlist holds every logic cell, and a load variant the two buffers" {
    expect_equal [regexp -all -inline -line {^\.SUBCKT \S+} [zu::sizing::cell_netlist]] \
        {{.SUBCKT zu_pbuf} {.SUBCKT zu_nbuf} {.SUBCKT zu_nxor2} {.SUBCKT zu_pmaj3}}
    expect_equal [regexp -all -inline -line {^\.SUBCKT \S+} [zu::sizing::cell_netlist swapped]] {{.SUBCKT zu_pbuf} {.SUBCKT zu_nbuf}}
}

# RUN SCRIPT

# A copy of the generator, run script and one deck, with the cells' CDLs and an empty build folder.
proc sizing_tree {name} {
    global root sizing_files
    set tree [file join $sizing_files $name]
    file delete -force $tree
    file mkdir [file join $tree benches sizing] [file join $tree cells lib] [file join $tree build extracted] [file join $tree verilog]
    foreach file {run.sh decks.tcl sizing.tcl x_nxor2_fo1_typ_200.sp} {
        file copy [file join $root benches sizing $file] [file join $tree benches sizing]
    }
    foreach file {template.tcl cdl.tcl symmetry.tcl} {
        file copy [file join $root cells lib $file] [file join $tree cells lib]
    }
    foreach cell $zu::sizing::logic_cells {
        file copy [file join $root cells $cell.cdl] [file join $tree cells]
        file copy [file join $root verilog $cell.v] [file join $tree verilog]
    }
    return $tree
}

case "sizing: an x_ deck without the extracted netlist of a new cell stops run.sh with its name" {
    set tree [sizing_tree tree]
    foreach cell {zu_pbuf zu_nbuf zu_nxor2} {
        zu::sizing::write_file [file join $tree build extracted $cell.spice] ".subckt $cell\n.ends\n"
    }
    zu::sizing::write_file [file join $tree build extracted zu_pmaj3.spice] ""
    set status [catch {exec sh [file join $tree benches sizing run.sh] x_nxor2_fo1_typ_200.sp 2>@1} output]
    expect_equal $status 1
    expect_equal [lindex [split $output \n] 0] "x_nxor2_fo1_typ_200: no build/extracted/zu_pmaj3.spice, run make cells extract first"
    file delete [file join $tree build extracted zu_pmaj3.spice]
    set status [catch {exec sh [file join $tree benches sizing run.sh] x_nxor2_fo1_typ_200.sp 2>@1} output]
    expect_equal [list $status [lindex [split $output \n] 0]] \
        [list 1 "x_nxor2_fo1_typ_200: no build/extracted/zu_pmaj3.spice, run make cells extract first"]
}

# LOAD DEVICES AND PLANTED ASYMMETRY

case "sizing: the planted capacitance sits on every true rail of the chain and on no false rail" {
    set text [zu::sizing::long_skew_inc 1]
    set outputs [expr {$zu::sizing::long_stages + 2}]
    expect_equal [regexp -all -line {^CKV\S+ \S+_t vpc \{c_skew_vpc\}$} $text] $outputs
    expect_equal [regexp -all -line {^CKG\S+ \S+_t vss \{c_skew_ground\}$} $text] $outputs
    expect_equal [regexp -all -line {_f } $text] 0
    expect_equal [regexp -line {^CKVS16 s16_t vpc } $text] 1
}

# An extracted netlist of both buffers with one load device on each rail
set extracted_lines {
* zu_pbuf, extracted by Magic
.subckt zu_pbuf A_T A_F Y_T Y_F VDD VSS VPC VBP VBN
X0 Y_T Y_T VPC VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.3u l=0.3u pre_layout=0
X1 VDD Y_F VDD VDD sg13_lv_pmos w=0.8u l=0.5u pre_layout=0
X2 VDD Y_T VDD VDD sg13_lv_pmos w=0.8u l=0.5u pre_layout=0
Cw49 Y_F Y_T 5.0031e-16
.ends zu_pbuf
* zu_nbuf, extracted by Magic
.subckt zu_nbuf A_T A_F Y_T Y_F VDD VSS VPC VBP VBN
X0 Y_F Y_F VPC VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X1 VSS Y_T VSS VSS sg13_lv_nmos w=0.8u l=0.5u pre_layout=0
X2 VSS Y_F VSS VSS sg13_lv_nmos w=0.8u l=0.5u pre_layout=0
X3 VDD A_T VDD VDD sg13_lv_pmos w=1u l=0.5u pre_layout=0
.ends zu_nbuf
}

case "sizing: the unloaded netlist loses exactly the devices with their gate on a rail and the rest on one supply" {
    set text [zu::sizing::unloaded $extracted_lines]
    expect_equal [regexp -all -line {^X\d+ } $text] 3
    expect_equal [regexp -all -line {^X\d+ (VDD|VSS) Y_[TF] } $text] 0
    expect_equal [regexp -line {^X3 VDD A_T VDD VDD } $text] 1
    expect_equal [regexp -line {^Cw49 Y_F Y_T } $text] 1
}

case "sizing: a buffer without a load device on a rail fails the unloaded netlist" {
    expect_error "zu_pbuf has no load device on Y_T in the extracted netlist" {
        zu::sizing::unloaded [string map {"X2 VDD Y_T VDD VDD" "X2 VDD Y_T VDD VPC"} $extracted_lines]
    }
    expect_error "zu_nbuf has no load device on Y_F in the extracted netlist" {
        zu::sizing::unloaded [string map {"X2 VSS Y_F VSS VSS" "X2 VSS Y_F VPC VSS"} $extracted_lines]
    }
}

case "sizing: an extracted netlist without one of the buffers fails the unloaded netlist" {
    expect_error "zu_nbuf has no load device on Y_T in the extracted netlist" {
        zu::sizing::unloaded [string range $extracted_lines 0 [string first "* zu_nbuf" $extracted_lines]-1]
    }
}

case "sizing: the unloaded netlist step stops run.sh through its exit status" {
    set script [file join $root benches sizing sizing.tcl]
    set good [sizing_file loaded.spice $extracted_lines]
    set bad [sizing_file unloadable.spice [string map {"X1 VDD Y_F VDD VDD" "X1 VDD Y_F VDD VPC"} $extracted_lines]]
    set out [file join $sizing_files unloaded.spice]
    expect_equal [catch {exec [info nameofexecutable] $script unloaded $good $out 2>@1} output] 0
    expect_equal [regexp -all -line {^X\d+ } [read [set handle [open $out]]]] 3
    close $handle
    expect_equal [catch {exec [info nameofexecutable] $script unloaded $bad $out 2>@1} output] 1
    expect_equal [lindex [split $output \n] 0] "zu_pbuf has no load device on Y_F in the extracted netlist"
    set absent [file join $sizing_files absent.spice]
    expect_equal [catch {exec [info nameofexecutable] $script unloaded $absent $out 2>@1} output] 1
    expect_equal [lindex [split $output \n] 0] "no extracted netlist $absent"
}

case "sizing: a tree size changed in the CDL reaches all three stack devices of its branch" {
    set text [string map {"MP5 nt A_F nsrc VDD sg13_lv_pmos m=1 w=510.00n" "MP5 nt A_F nsrc VDD sg13_lv_pmos m=1 w=600.00n"} \
        [committed zu_pbuf.cdl [file join $root cells]]]
    lassign [zu::sizing::stack_subckt p [sizing_file zu_pbuf.cdl $text]] name subckt
    expect_equal [regexp -all -line {^XMPT\d .* w=600.00n } $subckt] 3
    expect_equal [regexp -all -line {^XMPF\d .* w=510.00n } $subckt] 3
}

case "sizing: the stack switches are gated by VSW and the unused bias pin is dropped" {
    lassign [zu::sizing::stack_subckt n] name subckt
    expect_equal $name zu_nstack3
    expect_equal [lindex [split $subckt \n] 0] ".subckt zu_nstack3 A_T A_F Y_T Y_F VDD VSS VPC VBN VSW"
    expect_equal [regexp -all -line {^XMN[34] Y_[TF] VSW n[tf] } $subckt] 2
}

case "sizing: a CDL without the cell fails" {
    set path [sizing_file other.cdl ".SUBCKT zu_other A VDD\nMN1 A A VDD VDD sg13_lv_nmos\n.ENDS\n"]
    expect_error "*no subcircuit zu_pbuf*" { zu::cdl::read $path zu_pbuf }
}

case "sizing: a CDL device line with five fields fails" {
    set path [sizing_file short.cdl ".SUBCKT zu_pbuf A VDD\nMP1 A A VDD VDD\n.ENDS\n"]
    expect_error "*fewer than six fields*" { zu::cdl::read $path zu_pbuf }
}

case "sizing: a missing CDL file fails" {
    expect_error "*no CDL file*" { zu::cdl::read [file join $sizing_files absent.cdl] zu_pbuf }
}

# LOG READER

case "sizing: a measure is read from its log line" {
    set measures [zu::sizing::read_measures "Measurements\n\nswing3_05           =  -4.116945e-01\nTotal analysis time (seconds) = 11.2\n"]
    expect_near [zu::sizing::measure $measures swing3_05] -0.4116945
    expect_equal [dict size $measures] 1
}

case "sizing: a measure missing from the log fails" {
    set measures [zu::sizing::read_measures "least               =  4.11063e-01\n"]
    expect_error "*no measure swing3_05*" { zu::sizing::measure $measures swing3_05 }
}

case "sizing: a failed measure fails" {
    set measures [zu::sizing::read_measures "least               =   failed\n"]
    expect_error "*least failed*" { zu::sizing::measure $measures least }
}

case "sizing: a garbled measure value fails" {
    set measures [zu::sizing::read_measures "least               =  4.1x063e-01\n"]
    expect_error "*not a number*" { zu::sizing::measure $measures least }
}

case "sizing: the resource report's Stack line is not a measure" {
    expect_equal [zu::sizing::read_measures "least               =  4.11063e-01\nStack = 0 bytes.\n"] {least 4.11063e-01}
}

case "sizing: a measure printed twice with different values fails" {
    expect_error "*appears twice*" { zu::sizing::read_measures "least = 0.41\nleast = failed\n" }
}

case "sizing: a line that starts as a measure but is cut short fails with its number" {
    expect_error "line 3 of the log starts as a measure but cannot be read: 'least =  '" {
        zu::sizing::read_measures "Measurements\n\nleast =  \n"
    }
}

case "sizing: a measure with words after its value fails" {
    expect_error "line 1 of the log starts as a measure but cannot be read: *" {
        zu::sizing::read_measures "least               =  4.11063e-01 volts\n"
    }
}

case "sizing: a missing log fails" {
    expect_error "*no ngspice log*" { zu::sizing::read_log [file join $sizing_files absent.log] }
}

# WAVEFORM READER

set header " time            v(s3_t)         v(s3_f)\n"

case "sizing: a wrdata file is read by column" {
    set path [sizing_file good.txt "$header 0.0e+00 0.3 0.4\n 1.0e-12 0.5 0.2\n"]
    set columns [zu::sizing::read_wrdata $path]
    expect_equal [dict get $columns v(s3_f)] {0.4 0.2}
    expect_equal [dict get $columns time] {0.0e+00 1.0e-12}
}

case "sizing: a missing wrdata file fails" {
    expect_error "*no waveform file*" { zu::sizing::read_wrdata [file join $sizing_files absent.txt] }
}

case "sizing: a wrdata file without its header fails" {
    set path [sizing_file bare.txt " 0.0e+00 0.3 0.4\n 1.0e-12 0.5 0.2\n"]
    expect_error "*header*" { zu::sizing::read_wrdata $path }
}

case "sizing: a garbled wrdata value fails" {
    set path [sizing_file word.txt "$header 0.0e+00 0.3 0.4\n 1.0e-12 0.5 0.5x\n"]
    expect_error "*line 3 holds '0.5x'*" { zu::sizing::read_wrdata $path }
}

case "sizing: a wrdata row cut short fails" {
    set path [sizing_file cut.txt "$header 0.0e+00 0.3 0.4\n 1.0e-12 0.5\n"]
    expect_error "*line 3 has 2 values*" { zu::sizing::read_wrdata $path }
}

case "sizing: a wrdata file that goes back in time fails" {
    set path [sizing_file back.txt "$header 2.0e-12 0.3 0.4\n 1.0e-12 0.5 0.2\n"]
    expect_error "*back in time*" { zu::sizing::read_wrdata $path }
}

case "sizing: a wrdata file with one time point fails" {
    set path [sizing_file one.txt "$header 0.0e+00 0.3 0.4\n"]
    expect_error "*fewer than two*" { zu::sizing::read_wrdata $path }
}

# INTERPOLATION

case "sizing: a value between two points is interpolated" {
    expect_near [zu::sizing::interpolate {0 1e-12 3e-12} {0.2 0.4 1.0} 2e-12] 0.7
}

case "sizing: the first and last points are inside the waveform" {
    expect_near [zu::sizing::interpolate {0 1e-12 3e-12} {0.2 0.4 1.0} 0] 0.2
    expect_near [zu::sizing::interpolate {0 1e-12 3e-12} {0.2 0.4 1.0} 3e-12] 1.0
}

case "sizing: a time just before the waveform fails" {
    expect_error "*outside the waveform*" { zu::sizing::interpolate {0 1e-12 3e-12} {0.2 0.4 1.0} -1e-18 }
}

case "sizing: a time just after the waveform fails" {
    expect_error "*outside the waveform*" { zu::sizing::interpolate {0 1e-12 3e-12} {0.2 0.4 1.0} 3.000001e-12 }
}

# LEAST MARGIN

case "sizing: the least margin is found when it comes first" {
    expect_equal [zu::sizing::least_margin {margin4_10 0.4065 margin1_03 0.4471}] {margin4_10 0.4065}
}

case "sizing: the least margin is found when it comes last" {
    expect_equal [zu::sizing::least_margin {margin1_03 0.4471 margin4_10 0.4065}] {margin4_10 0.4065}
}

case "sizing: a wrong bit wins over every right one" {
    expect_equal [zu::sizing::least_margin {margin1_03 0.4471 margin2_05 -0.0100 margin4_10 0.4065}] {margin2_05 -0.0100}
}

case "sizing: no margins fail" {
    expect_error "*no margins*" { zu::sizing::least_margin {} }
}

case "sizing: a margin that is not a number fails" {
    expect_error "*margin2_05 is 'failed'*" { zu::sizing::least_margin {margin1_03 0.4471 margin2_05 failed} }
}

# SIMULATION

case "sizing: a run without ngspice on PATH fails" {
    set path $env(PATH)
    set env(PATH) $sizing_files
    unset -nocomplain ::auto_execs
    set outcome [catch {zu::sizing::run_ngspice $sizing_files chain_short.sp} message]
    set env(PATH) $path
    unset -nocomplain ::auto_execs
    expect_equal $outcome 1
    expect_equal [string match "*ngspice is not on PATH*" $message] 1
}

# The sampling time is written out here instead of taken from the generator, so a wrong edge in either shows.
# Stage 3 is a P gate and holds bit 5 (a 0) at the VPC peak of 7.5 periods, so its swing there must be negative.
case "sizing: the measured swing of stage 3 at bit 5 matches the waveform within 5 mV" {
    set bits [lrange $zu::sizing::bits 0 5]
    set stage 3
    set k 5
    set time [expr {7.5 * 5e-9}]
    if {![string match "*per=5n *" [committed chain_typ_200.sp]] || ![string match "*vdd=1.2 *" [committed chain_typ_200.sp]]} {
        error "chain_typ_200.sp no longer runs at 1.2 V with a period of 5 ns"
    }

    set dir [file join $root build tests sizing short]
    zu::sizing::prepare_short $dir $bits $stage
    set log [zu::sizing::run_ngspice $dir chain_short.sp]
    set name [format swing%d_%02d $stage $k]
    set measured [zu::sizing::measure [zu::sizing::read_log $log] $name]

    set columns [zu::sizing::read_wrdata [file join $dir waves.txt]]
    set times [dict get $columns time]
    set clock [zu::sizing::interpolate $times [dict get $columns v(vpc)] $time]
    set true_rail [zu::sizing::interpolate $times [dict get $columns v(s${stage}_t)] $time]
    set false_rail [zu::sizing::interpolate $times [dict get $columns v(s${stage}_f)] $time]
    set waveform [expr {$true_rail - $false_rail}]

    if {$clock < 1.19} {
        error "VPC is $clock V at $time s, which is not its peak"
    }
    if {abs($measured - $waveform) > 0.005} {
        error "measure $name is $measured V but the waveform gives $waveform V"
    }
    if {($waveform > 0) != [lindex $bits $k]} {
        error "swing $waveform V at bit $k has the wrong sign for the expected bit [lindex $bits $k]"
    }
}

# The times and values are written out here instead of taken from the generator. zu_nxor2 sits at stage 2, an
# N stage, which holds bit k at the VPC trough of (k + 2) T. Bit 5 is AB=10 (a 1) and bit 8 is AB=11 (a 0).
case "sizing: the swings of zu_nxor2 at bits 5 and 8 match the waveform within 5 mV, with the signs of A ^ B" {
    if {![string match "*per=5n *" [committed nxor2_fo1_typ_200.sp]] || ![string match "*vdd=1.2 *" [committed nxor2_fo1_typ_200.sp]]} {
        error "nxor2_fo1_typ_200.sp no longer runs at 1.2 V with a period of 5 ns"
    }
    set vectors [dict get [zu::sizing::gate zu_nxor2] vectors]
    if {[lindex $vectors 5] ne "10" || [lindex $vectors 8] ne "11"} {
        error "bits 5 and 8 of the pattern of zu_nxor2 are no longer AB=10 and AB=11"
    }
    set dir [file join $root build tests sizing gate]
    zu::sizing::prepare_gate_check $dir zu_nxor2 9
    set measures [zu::sizing::read_log [zu::sizing::run_ngspice $dir gate_check.sp]]
    set columns [zu::sizing::read_wrdata [file join $dir waves.txt]]
    set times [dict get $columns time]
    foreach {bit time value} {5 35e-9 1 8 50e-9 0} {
        set measured [zu::sizing::measure $measures [format swing2_%02d $bit]]
        set clock [zu::sizing::interpolate $times [dict get $columns v(vpc)] $time]
        set waveform [expr {[zu::sizing::interpolate $times [dict get $columns v(s2_t)] $time]
            - [zu::sizing::interpolate $times [dict get $columns v(s2_f)] $time]}]
        if {$clock > 0.01} {
            error "VPC is $clock V at $time s, which is not its trough"
        }
        if {abs($measured - $waveform) > 0.005} {
            error "swing2_0$bit is $measured V but the waveform gives $waveform V"
        }
        if {($waveform > 0) != $value} {
            error "swing $waveform V at bit $bit has the wrong sign for the expected $value"
        }
    }
}

# CLASS-1 CHAINS

foreach chain {buf nxor2 pmaj3} {
    case "sizing: the committed class-1 $chain chain is what the generator writes" {
        expect_equal [committed class1_$chain.inc] [zu::sizing::class_inc $chain]
        foreach corner [dict keys $zu::sizing::class_corners] {
            expect_equal [committed x_class1_${chain}_$corner.sp] [zu::sizing::class_deck $chain $corner]
        }
    }
}

case "sizing: the committed mismatch deck of the class chain is what the generator writes, on the kit's mismatch models" {
    set text [zu::sizing::class_deck buf typ_200 {1 2 3 4 5 6 7 8 9 10}]
    expect_equal [committed x_class1_buf_mismatch_typ_200.sp] $text
    expect_equal [regexp -line {cornerMOSlv.lib mos_tt_mismatch$} $text] 1
    expect_equal [regexp -line {^foreach seed 1 2 3 4 5 6 7 8 9 10$} $text] 1
    expect_equal [regexp -line {^\.control$} [zu::sizing::class_deck buf typ_200]] 0
}

case "sizing: the de Bruijn sequence of order 4 holds every 4-bit word exactly once in 19 bits" {
    set bits [zu::sizing::debruijn 4]
    expect_equal [llength $bits] 19
    set words {}
    for {set k 3} {$k < 19} {incr k} {
        lappend words [join [lrange $bits [expr {$k - 3}] $k] ""]
    }
    expect_equal [lsort $words] [zu::sizing::every_vector 4]
}

case "sizing: de Bruijn orders 0, 9 and a garbled order fail" {
    foreach order {0 9 4x} {
        expect_error "a de Bruijn sequence of order 1 to 8, not $order" { zu::sizing::debruijn $order }
    }
}

case "sizing: a pattern one history short fails, and the flush does not judge a history" {
    set bits [zu::sizing::debruijn 4]
    zu::sizing::check_histories $bits 0 4
    expect_error "the pattern never judges the history 0000" { zu::sizing::check_histories [lrange $bits 1 end] 0 4 }
    expect_error "the pattern never judges the history 0000" { zu::sizing::check_histories $bits 4 4 }
    zu::sizing::check_histories [concat 1 $bits] 4 4
}

case "sizing: the class chain of buffers judges every history and then the pattern of the first failure" {
    set bits [zu::sizing::class_bits]
    expect_equal [lrange $bits 0 1] {1 0}
    expect_equal [lrange $bits end-13 end] $zu::sizing::bits
    zu::sizing::check_histories $bits 2 4
}

foreach cell [dict keys $zu::sizing::gates] {
    case "sizing: the class pattern of $cell judges every history of every input and keeps its rule" {
        set vectors [zu::sizing::class_vectors $cell]
        zu::sizing::check_pattern $cell $vectors
        foreach input [dict get [zu::sizing::gate $cell] inputs] {
            zu::sizing::check_histories [zu::sizing::input_bits $cell $input $vectors] 2 4
        }
        expect_equal [zu::sizing::input_bits $cell A [lrange $vectors end-13 end]] $zu::sizing::bits
    }
}

case "sizing: zu_nxor2's pattern that misses one vector after another fails, though it follows each value" {
    set vectors [dict get [zu::sizing::gate zu_nxor2] vectors]
    zu::sizing::check_pattern zu_nxor2 $vectors
    set cut [lrange $vectors 0 end-1]
    expect_error "the pattern of zu_nxor2 never judges the vector AB=00 after AB=11" { zu::sizing::check_pattern zu_nxor2 $cut }
}

# Each rail: every capacitor on it, and W L times 13.57 fF/um2 for each gate on it.
case "sizing: an input's capacitance is its heavier rail, wiring and gate area" {
    set text [committed inputs_cell.spice [file join $root tests cases]]
    set inputs [zu::sizing::input_capacitances $text zu_pcase]
    expect_near [dict get $inputs A] [expr {0.5 + 2.0 + 0.1 * 13.57}] 1e-9
    expect_near [dict get $inputs B] [expr {0.25 + 0.2 * 13.57}] 1e-9
    expect_equal [dict keys $inputs] {A B}
}

case "sizing: an input with a true rail and no false rail fails" {
    set text [string map {"C4 B_F VDD 0.25f" "" "X2 nt B_F" "X2 nt nsrc"} [committed inputs_cell.spice [file join $root tests cases]]]
    expect_error "zu_pcase has B_T but no B_F in its extracted netlist" { zu::sizing::input_capacitances $text zu_pcase }
}

case "sizing: a garbled capacitor line fails the input reader" {
    set text [string map {"C3 B_T VDD 0.25f" "C3 B_T VDD 0.25x"} [committed inputs_cell.spice [file join $root tests cases]]]
    expect_error "zu_pcase: line * cannot read 'C3 B_T VDD 0.25x'" { zu::sizing::input_capacitances $text zu_pcase }
}

case "sizing: the heaviest input of a phase wins in either order, and other phases are left out" {
    set one {zu_pbuf {A 1.0} zu_pmaj3 {A 1.2 B 2.5} zu_nxor2 {A 9.0}}
    expect_equal [zu::sizing::heaviest $one p] {zu_pmaj3 B 2.5}
    set two {zu_pbuf {A 3.0} zu_pmaj3 {A 1.2 B 2.5} zu_nxor2 {A 9.0}}
    expect_equal [zu::sizing::heaviest $two p] {zu_pbuf A 3.0}
    expect_equal [zu::sizing::heaviest $two n] {zu_nxor2 A 9.0}
}

case "sizing: a phase without a cell has no heaviest input" {
    expect_error "no cell of phase n among zu_pbuf" { zu::sizing::heaviest {zu_pbuf {A 1.0}} n }
}

case "sizing: class loads that are not the heaviest inputs fail, and those that are pass" {
    set good {zu_pbuf {A 1.0} zu_pmaj3 {A 1.2 B 2.4 C 2.5} zu_nbuf {A 0.9} zu_nxor2 {A 3.4 B 2.4}}
    zu::sizing::check_class_loads $good
    set bad [dict replace $good zu_pmaj3 {A 1.2 B 2.51 C 2.5}]
    expect_error "the heaviest input of phase p is B of zu_pmaj3 (2.510 fF), but the class decks load a N output with C of zu_pmaj3" {
        zu::sizing::check_class_loads $bad
    }
    set bad [dict replace $good zu_nbuf {A 3.5}]
    expect_error "the heaviest input of phase n is A of zu_nbuf (3.500 fF), *" { zu::sizing::check_class_loads $bad }
}

case "sizing: a missing extracted netlist stops the input reader" {
    expect_error "no extracted netlist *zu_pbuf.spice" { zu::sizing::extracted_inputs [file join $sizing_files absent] }
}

case "sizing: every output of the class chain carries two load inputs, its route, the pair and VPC" {
    set text [zu::sizing::class1_long_inc]
    set outputs [expr {$zu::sizing::long_stages + 2}]
    expect_equal [regexp -all -line {^XK\S+_[12] } $text] [expr {2 * $outputs}]
    expect_equal [regexp -all -line {^CR\S+[TF] \S+ vss \{c_class_route\}$} $text] [expr {2 * $outputs}]
    expect_equal [regexp -all -line {^CP\S+ (\S+)_t \1_f \{c_class_pair\}$} $text] $outputs
    expect_equal [regexp -all -line {^CV\S+ \S+_t vpc(_e)? \{c_class_vpc\}$} $text] $outputs
    expect_equal [regexp -line {^\.param c_class_route=4f c_class_pair=0.5f c_class_vpc=0.2f c_class_phase=0.3f$} $text] 1
}

case "sizing: a P output is loaded by A of zu_nxor2 and an N output by C of zu_pmaj3, their other inputs on data of the output's phase" {
    set text [zu::sizing::class1_long_inc]
    expect_equal [regexp -line {^XKS1_1 s1_t s1_f k1_s1_b_t k1_s1_b_f k1_s1_t k1_s1_f vdd vss vpc vbp vbn zu_nxor2$} $text] 1
    expect_equal [regexp -line {^XKS2_2 k2_s2_a_t k2_s2_a_f k2_s2_b_t k2_s2_b_f s2_t s2_f k2_s2_t k2_s2_f vdd vss vpc vbp vbn zu_pmaj3$} $text] 1
    expect_equal [regexp -line {^XDK1_S1_B sel_k1_s1_b k1_s1_b_t k1_s1_b_f vpc vss zu_data_p$} $text] 1
    expect_equal [regexp -line {^XDK2_S2_A sel_k2_s2_a k2_s2_a_t k2_s2_a_f vpc vss zu_data_n$} $text] 1
    expect_equal [regexp -line {^XDK2_S2_B sel_k2_s2_b k2_s2_b_t k2_s2_b_f vpc vss zu_data_n$} $text] 1
}

case "sizing: no load cell of a class deck has an input on a supply, and every data net has its own source" {
    foreach text [list [zu::sizing::class1_long_inc] [zu::sizing::gate_inc zu_nxor2 class1] [zu::sizing::gate_inc zu_pmaj3 class1]] {
        set sources 0
        foreach line [regexp -all -inline -line {^XK\S+ .*$} $text] {
            set nets [lrange $line 1 end-6]
            expect_equal [lsearch -all -inline -regexp $nets {^(vdd|vss)$}] {}
            foreach net $nets {
                if {[regexp {^(k\d+_\w+_[a-c])_t$} $net -> data]} {
                    expect_equal [regexp -all -line "^XD[string toupper $data] sel_$data ${data}_t ${data}_f vpc vss zu_data_\[pn\]$" $text] 1
                    incr sources
                }
            }
        }
        expect_equal [expr {$sources > 0}] 1
    }
}

case "sizing: every judged true rail sees exactly one true rail of its own phase" {
    set text [zu::sizing::class1_long_inc]
    set seen [dict create]
    foreach {- a b} [regexp -all -inline -line {^CS\S+ s(\d+)_t s(\d+)_t \{c_class_phase\}$} $text] {
        expect_equal [expr {($b - $a) % 2}] 0
        dict incr seen $a
        dict incr seen $b
    }
    for {set s 1} {$s <= $zu::sizing::long_stages} {incr s} {
        expect_equal [dict get $seen $s] 1
    }
    expect_equal [dict size $seen] $zu::sizing::long_stages
}

case "sizing: a class load on an input that its cell lacks fails" {
    set saved $zu::sizing::class_loads
    dict set zu::sizing::class_loads n input D
    set status [catch {zu::sizing::class1_long_inc} message]
    set zu::sizing::class_loads $saved
    expect_equal [list $status $message] {1 {the class load zu_pmaj3 has no input D}}
}

case "sizing: only the cell under test of a class gate chain carries the class load, beside stage 4" {
    set text [zu::sizing::gate_inc zu_nxor2 class1]
    expect_equal [regexp -all -line {^XK} $text] 2
    expect_equal [regexp -all -line {^XKS2_[12] } $text] 2
    expect_equal [regexp -line {^CSS2 s2_t s4_t \{c_class_phase\}$} $text] 1
    expect_equal [regexp -line {^CGS2} $text] 0
    set text [zu::sizing::gate_inc zu_pmaj3 class1]
    expect_equal [regexp -line {^CSS3 s3_t end_t \{c_class_phase\}$} $text] 1
    expect_equal [regexp -all -line {^XKS3_[12] s3_t s3_f k[12]_s3_b_t k[12]_s3_b_f } $text] 2
    set text [zu::sizing::gate_inc zu_nxor2 class1]
    expect_equal [regexp -all -line {^XKS2_[12] k[12]_s2_a_t k[12]_s2_a_f k[12]_s2_b_t k[12]_s2_b_f s2_t s2_f } $text] 2
}

case "sizing: a class deck at an unknown corner fails" {
    expect_error "no class corner ff_200, expected one of typ_200, slow_100" { zu::sizing::class_deck buf ff_200 }
}

case "sizing: the class decks stop a quarter period after the last sampling point" {
    set bits [llength [zu::sizing::class_bits]]
    expect_equal [regexp -inline {\.tran 5p \{[0-9.]+\*per\}} [zu::sizing::class_deck buf typ_200]] \
        [list ".tran 5p {[expr {$bits + 8.25}]*per}"]
    set vectors [llength [zu::sizing::class_vectors zu_pmaj3]]
    expect_equal [regexp -inline {\.tran 10p \{[0-9.]+\*per\}} [zu::sizing::class_deck pmaj3 slow_100]] \
        [list ".tran 10p {[expr {$vectors + 2.25}]*per}"]
}

# The estimate takes every gate at its strong-inversion capacitance, so charge over swing must come out
# somewhat lower, and a factor of 2 either way or a lost sign fails.
case "sizing: the input capacitance of the made-up cell lies between 0.6 and 1.05 of its estimate by charge over swing" {
    global env
    set dir [file join $sizing_files input]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy [file join $zu::sizing::here bias.inc] $dir
    set cell [committed inputs_cell.spice [file join $root tests cases]]
    zu::sizing::write_file [file join $dir zuphase_cells.spice] $cell
    zu::sizing::write_file [file join $dir input.sp] [string map {zu_nxor2 zu_pcase} [committed x_input_nxor2_typ.sp]]
    set measures [zu::sizing::read_log [zu::sizing::run_ngspice $dir input.sp]]
    set estimate [zu::sizing::rail_capacitance [zu::symmetry::read_netlist $cell zu_pcase] A_T]
    foreach name {input_rise input_fall} {
        set ratio [expr {[zu::sizing::measure $measures $name] * 1e15 / $estimate}]
        if {$ratio < 0.6 || $ratio > 1.05} {
            error "$name is [format %.3f $ratio] of the estimate $estimate fF"
        }
    }
}

# DATA SOURCES

# Park-Miller from seed 1: 16807, 282475249, 1622650073, 984943658, 1144108930, 470211272, 101027544,
# 1457850878, each bit set at 2^30 and above.
case "sizing: the random bits of seed 1 are those of the first eight Park-Miller draws" {
    expect_equal [zu::sizing::random_bits 1 8] {0 0 1 0 1 0 0 1}
    expect_equal [zu::sizing::random_bits 2147483646 3] [zu::sizing::random_bits 2147483646 3]
}

case "sizing: a random seed of 0, 2^31 - 1 or a garbled one, and a count of 0, fail" {
    foreach seed {0 2147483647 7x} {
        expect_error "a random seed of 1 to 2147483646, not '$seed'" { zu::sizing::random_bits $seed 4 }
    }
    expect_error "a count of random bits of 1 or more, not '0'" { zu::sizing::random_bits 5 0 }
}

case "sizing: two source names give two bit streams, and one name the same stream" {
    set one [zu::sizing::random_bits [zu::sizing::name_seed k1_s1_b] 40]
    set two [zu::sizing::random_bits [zu::sizing::name_seed k2_s1_b] 40]
    expect_equal [expr {$one ne $two}] 1
    expect_equal [zu::sizing::random_bits [zu::sizing::name_seed k1_s1_b] 40] $one
}

case "sizing: a P source changes at the troughs and an N source at the peaks, and both read back" {
    set bits {1 1 0 1 0 0}
    set line [zu::sizing::select_pwl VSELX sel_x $bits p]
    expect_equal $line "VSELX sel_x vss PWL(0 1 {2*per} 1 {2*per+edge} 0 {3*per} 0 {3*per+edge} 1 {4*per} 1 {4*per+edge} 0)"
    expect_equal [zu::sizing::pwl_bits $line 6] [list sel_x $bits]
    set line [zu::sizing::select_pwl VSELX sel_x $bits n]
    expect_equal [lindex [regexp -inline {\{[0-9.]+\*per\}} $line] 0] "{2.5*per}"
    expect_equal [zu::sizing::pwl_bits $line 6] [list sel_x $bits]
    expect_error "a data source of phase p or n, not 'q'" { zu::sizing::select_pwl VSELX sel_x $bits q }
}

case "sizing: a source line with a garbled time, a change from the wrong level or past the end fails" {
    expect_error "cannot read the change at '2.25*per' *" { zu::sizing::pwl_bits "VSELX sel_x vss PWL(0 1 {2.25*per} 1 {2.25*per+edge} 0)" 4 }
    expect_error "cannot read the change at '2*per' *" { zu::sizing::pwl_bits "VSELX sel_x vss PWL(0 1 {2*per} 0 {2*per+edge} 1)" 4 }
    expect_error "cannot read the change at '4*per' *" { zu::sizing::pwl_bits "VSELX sel_x vss PWL(0 1 {4*per} 1 {4*per+edge} 0)" 4 }
    expect_error "cannot read the data source line *" { zu::sizing::pwl_bits "VSELX sel_x vss PWL(0 1 {2*per} 1)" 4 }
}

# CLASS-1 PIPELINE

proc pipeline_instances {text} {
    set instances {}
    foreach {- name nets cell} [regexp -all -inline -line {^X(\S+) (.*) (zu_[pn](?:buf|xor2|maj3))$} $text] {
        lappend instances $name [list $cell $nets]
    }
    return $instances
}

case "sizing: the committed pipeline, its decks and its Verilog bench are what the generator writes" {
    expect_equal [committed class1_pipeline.inc] [zu::sizing::class_inc pipeline]
    expect_equal [committed class1_pipeline.v] [zu::sizing::pipeline_bench]
    foreach corner [dict keys $zu::sizing::class_corners] {
        expect_equal [committed x_class1_pipeline_$corner.sp] [zu::sizing::class_deck pipeline $corner]
    }
}

case "sizing: the pipeline alternates zu_pmaj3 and zu_nxor2, the chain entering B of zu_pmaj3 and A of zu_nxor2" {
    set instances [pipeline_instances [zu::sizing::pipeline_netlist]]
    for {set s 0} {$s <= 16} {incr s} {
        lassign [dict get $instances $s] cell nets
        set previous [expr {$s ? "s[expr {$s - 1}]" : "in"}]
        set output [expr {$s == 16 ? "end" : "s$s"}]
        if {$s % 2} {
            expect_equal $cell zu_nxor2
            expect_equal [lrange $nets 0 5] [list ${previous}_t ${previous}_f b${s}_t b${s}_f ${output}_t ${output}_f]
        } else {
            expect_equal $cell zu_pmaj3
            expect_equal [lrange $nets 0 7] [list a${s}_t a${s}_f ${previous}_t ${previous}_f c${s}_t c${s}_f ${output}_t ${output}_f]
        }
    }
}

case "sizing: every side input of the pipeline comes from its own buffer of the other type, on data, with 4 fF a rail and 0.5 fF between them" {
    set text [zu::sizing::pipeline_netlist]
    set instances [pipeline_instances $text]
    set buffers 0
    foreach name [dict keys $instances] {
        if {![regexp {^([ABC])(\d+)$} $name -> input s]} continue
        incr buffers
        lassign [dict get $instances $name] cell nets
        set net [string tolower $input]$s
        expect_equal $cell [expr {$s % 2 ? "zu_pbuf" : "zu_nbuf"}]
        expect_equal [lrange $nets 0 3] [list d${net}_t d${net}_f ${net}_t ${net}_f]
        set phase [expr {$s % 2 ? "n" : "p"}]
        expect_equal [regexp -line "^XDD$name sel_d$net d${net}_t d${net}_f vpc vss zu_data_$phase$" $text] 1
        expect_equal [regexp -all -line "^CR$name\[TF\] ${net}_\[tf\] vss \{c_class_route\}$" $text] 2
        expect_equal [regexp -line "^CP$name ${net}_t ${net}_f \{c_class_pair\}$" $text] 1
    }
    expect_equal $buffers [expr {9 * 2 + 8}]
}

case "sizing: every output of the pipeline carries the class load, and each judged true rail one rail of its phase" {
    set text [zu::sizing::pipeline_netlist]
    foreach output {s0 s1 s8 s15 end} {
        set upper [string toupper $output]
        expect_equal [regexp -all -line "^XK${upper}_\[12\] " $text] 2
        expect_equal [regexp -all -line "^CR$upper\[TF\] " $text] 2
        expect_equal [regexp -line "^CV$upper ${output}_t vpc \{c_class_vpc\}$" $text] 1
    }
    expect_equal [regexp -line {^XKS2_1 s2_t s2_f k1_s2_b_t k1_s2_b_f } $text] 1
    expect_equal [regexp -line {^XKS1_1 k1_s1_a_t k1_s1_a_f k1_s1_b_t k1_s1_b_f s1_t s1_f } $text] 1
    set seen [dict create]
    foreach {- a b} [regexp -all -inline -line {^CS\S+ s(\d+)_t (?:s(\d+)|end)_t \{c_class_phase\}$} $text] {
        dict incr seen $a
        dict incr seen [expr {$b eq "" ? 16 : $b}]
    }
    for {set s 1} {$s < 16} {incr s} {
        expect_equal [dict get $seen $s] 1
    }
}

case "sizing: the pipeline judges stages 1 to 15 at 38 chain bits each, P at a peak and N at a trough" {
    set points [zu::sizing::pipeline_points]
    expect_equal [llength $points] [expr {15 * 38}]
    expect_equal [lindex $points 0] {1 4}
    expect_equal [lindex $points end] {15 48}
    expect_equal [zu::sizing::pipeline_sample_time 2 5] 5.5
    expect_equal [zu::sizing::pipeline_sample_time 3 5] 5
    expect_equal [zu::sizing::pipeline_stop] 48.25
}

# A second model of the pipeline in Tcl: a P net's value at point k is read at the VPC peak of
# period k, an N net's at the trough that starts it. A P cell at k reads its N inputs at k, an N
# cell at k its P inputs at k - 1, a P source gives bit k and an N source bit k - 1 (bit 0 at 0).
proc pipeline_value {name k} {
    upvar #0 pipeline_model model
    if {[dict exists $model memo "$name $k"]} {
        return [dict get $model memo "$name $k"]
    }
    if {[dict exists $model sources $name]} {
        lassign [dict get $model sources $name] phase bits
        set value [lindex $bits [expr {$phase eq "p" || $k == 0 ? $k : $k - 1}]]
    } else {
        lassign [dict get $model drivers $name] cell inputs
        set at [expr {[string index $cell 3] eq "p" ? $k : $k - 1}]
        set values {}
        foreach input $inputs {
            lappend values [expr {$at < 0 ? "x" : [pipeline_value $input $at]}]
        }
        switch -glob -- $cell {
            *buf { set value [lindex $values 0] }
            *xor2 { set value [expr {"x" in $values ? "x" : [lindex $values 0] ^ [lindex $values 1]}] }
            *maj3 {
                set ones [llength [lsearch -all $values 1]]
                set zeros [llength [lsearch -all $values 0]]
                set value [expr {$ones >= 2 ? 1 : $zeros >= 2 ? 0 : "x"}]
            }
        }
    }
    dict set model memo "$name $k" $value
    return $value
}

case "sizing: the Verilog models in Icarus give the values of a Tcl model of the pipeline at every judged point" {
    global pipeline_model
    set text [zu::sizing::pipeline_netlist]
    set periods [zu::sizing::class_periods pipeline]
    set pipeline_model [dict create memo {} sources {} drivers {}]
    foreach line [split $text \n] {
        if {[regexp {^VSEL} $line]} {
            lassign [zu::sizing::pwl_bits $line $periods] node bits
            set select($node) $bits
        }
    }
    foreach {- node name phase} [regexp -all -inline -line {^XD\S+ (sel_\S+) (\S+)_t \S+ vpc vss zu_data_([pn])$} $text] {
        dict set pipeline_model sources $name [list $phase $select($node)]
    }
    dict for {instance item} [pipeline_instances $text] {
        lassign $item cell nets
        set inputs {}
        foreach {t f} [lrange $nets 0 end-7] {
            lappend inputs [regsub {_t$} $t ""]
        }
        dict set pipeline_model drivers [regsub {_t$} [lindex $nets end-6] ""] [list $cell $inputs]
    }
    set expected [zu::sizing::pipeline_expected $text]
    set ones 0
    foreach point [zu::sizing::pipeline_points] {
        lassign $point s k
        expect_equal "$s $k [dict get $expected "$s $k"]" "$s $k [pipeline_value s$s $k]"
        incr ones [dict get $expected "$s $k"]
    }
    if {$ones < 100 || $ones > 470} {
        error "$ones of 570 judged values are 1"
    }
}

case "sizing: a judged point at which the Verilog models give x fails the pipeline deck" {
    set expected [dict create]
    foreach point [zu::sizing::pipeline_points] {
        dict set expected [join $point] 1
    }
    zu::sizing::pipeline_inc $expected
    dict set expected "7 20" x
    expect_error "the Verilog models give 'x' at stage 7, sampling point 20, which the deck judges" { zu::sizing::pipeline_inc $expected }
    dict unset expected "7 20"
    expect_error "the Verilog models give no value at stage 7, sampling point 20" { zu::sizing::pipeline_inc $expected }
}

case "sizing: Verilog values read as 1, 0 or x, and a garbled, repeated or empty run fails" {
    expect_equal [zu::sizing::read_verilog_values "s3 12 10\ns4 12 01\ns5 12 11\ns6 12 0x\n"] {{3 12} 1 {4 12} 0 {5 12} x {6 12} x}
    expect_error "line 2 of the Verilog run cannot be read: 's4 12 1'" { zu::sizing::read_verilog_values "s3 12 10\ns4 12 1" }
    expect_error "the Verilog run gives stage 3 at sampling point 12 twice" { zu::sizing::read_verilog_values "s3 12 10\ns3 12 01" }
    expect_error "the Verilog run gives no value" { zu::sizing::read_verilog_values "" }
}

case "sizing: the Verilog bench refuses an instance that it cannot model and a source without its select line" {
    set text "XQ1 a b zu_pfoo\n"
    expect_error "the deck holds the instance 'XQ1 a b zu_pfoo', which the Verilog bench cannot model" { zu::sizing::verilog_bench $text 4 {s1 n} }
    set text "XDIN sel_in in_t in_f vpc vss zu_data_n\nX1 in_t in_f s1_t s1_f vdd vss vpc vbp vbn zu_pbuf\n"
    expect_error "the data source in has no select line" { zu::sizing::verilog_bench $text 4 {s1 p} }
}

# SCALED WIDTHS

case "sizing: each extracted transistor falls in its part by its terminals" {
    expect_equal [zu::sizing::part VDD Y_F VDD] load
    expect_equal [zu::sizing::part VSS Y_T VSS] load
    expect_equal [zu::sizing::part ncasf VBP VDD] source
    expect_equal [zu::sizing::part nsrc VPC ncast] source
    expect_equal [zu::sizing::part VPC Y_F Y_F] core
    expect_equal [zu::sizing::part Y_T Y_F nt] core
    expect_equal [zu::sizing::part nt A_F nsrc] tree
    expect_equal [zu::sizing::part VDD Y_F VSS] core
}

case "sizing: the most specific width factor wins, whichever order it is given in" {
    set factors [zu::sizing::read_factors {p.all=2 zu_pbuf.tree=1.5 zu_pbuf.all=2.5 n.core=3}]
    expect_equal [zu::sizing::factor $factors zu_pbuf tree] 1.5
    expect_equal [zu::sizing::factor $factors zu_pbuf load] 2.5
    expect_equal [zu::sizing::factor $factors zu_pmaj3 load] 2
    expect_equal [zu::sizing::factor $factors zu_nbuf core] 3
    expect_equal [zu::sizing::factor $factors zu_nbuf tree] 1.0
    set factors [zu::sizing::read_factors {zu_pbuf.all=2.5 zu_pbuf.tree=1.5 p.all=2}]
    expect_equal [zu::sizing::factor $factors zu_pbuf tree] 1.5
    expect_equal [zu::sizing::factor $factors zu_pbuf core] 2.5
}

case "sizing: a garbled, zero or unknown width factor fails" {
    foreach word {zu_pbuf.all=2x zu_pbuf.all=0 zu_pbuf.gate=2 pbuf.all=2 zu_pbuf.all} {
        expect_error "cannot read the width factor '$word', *" { zu::sizing::read_factors [list $word] }
    }
}

case "sizing: a scaled transistor has its width and junction areas times the factor and its perimeters longer by twice the added width" {
    set text ".subckt zu_pbuf A_T A_F\nX1 Y_T Y_F nt VDD sg13_lv_pmos ad=0.2584p pd=2.2u as=0 ps=0 w=0.76u l=0.13u\nCw0 A_F A_T 5.956e-17\n.ends"
    set lines [split [zu::sizing::scaled $text {zu_pbuf.core=2.5}] \n]
    expect_equal [lindex $lines 1] "X1 Y_T Y_F nt VDD sg13_lv_pmos ad=0.646p pd=4.48u as=0p ps=0u w=1.9u l=0.13u"
    expect_equal [lindex $lines 2] "Cw0 A_F A_T 5.956e-17"
    set lines [split [zu::sizing::scaled $text {zu_pbuf.tree=2.5}] \n]
    expect_equal [lindex $lines 1] "X1 Y_T Y_F nt VDD sg13_lv_pmos ad=0.2584p pd=2.2u as=0p ps=0u w=0.76u l=0.13u"
}

case "sizing: a transistor without a width or with a garbled parameter fails the scaling" {
    expect_error "line 2: X1 has no width" { zu::sizing::scaled ".subckt zu_pbuf\nX1 Y_T Y_F nt VDD sg13_lv_pmos ad=0.2p l=0.13u\n.ends" {} }
    expect_error "line 2: cannot read 'w=' of X1" { zu::sizing::scaled ".subckt zu_pbuf\nX1 Y_T Y_F nt VDD sg13_lv_pmos w=0.3u w=\n.ends" {} }
}

case "sizing: a garbled width factor stops run.sh with the deck's name" {
    global env
    set tree [sizing_tree scaled_tree]
    foreach cell $zu::sizing::logic_cells {
        zu::sizing::write_file [file join $tree build extracted $cell.spice] ".subckt $cell\n.ends\n"
    }
    set env(SIZING_SCALE) zu_pbuf.all=2x
    set status [catch {exec sh [file join $tree benches sizing run.sh] x_nxor2_fo1_typ_200.sp 2>@1} output]
    unset env(SIZING_SCALE)
    expect_equal $status 1
    expect_equal [lsearch -exact [split $output \n] "x_nxor2_fo1_typ_200: cannot scale the widths by 'zu_pbuf.all=2x'"] 1
}
