source [file join $root benches sizing cv.tcl]

# A C-V log as cv.inc prints it, with three sweep points from 0 to 1.2 V.
proc cv_log {{changes {}}} {
    set lines [dict create \
        vdd "cv_vdd 1.2" \
        sweep0 "cv 0 9.52872E-16 2.9916E-15" \
        sweep1 "cv 0.6 2.98616E-15 2.81272E-15" \
        sweep2 "cv 1.2 3.25729E-15 9.53687E-16" \
        p "cv_p_level 0.35 2.27317E-15 2.96409E-15" \
        n "cv_n_level 0.79 3.12849E-15 2.19573E-15"]
    set lines [dict merge $lines $changes]
    return "Circuit: zuphase load device C-V\n[join [dict values $lines] "\nNo. of Data Rows : 1\n"]\nngspice-45 done\n"
}

case "cv: the fractions are taken of the nMOS at vdd and of the pMOS at 0 V" {
    set lines [split [zu::cv::summary [zu::cv::parse [cv_log]]] \n]
    expect_equal [lrange $lines 0 2] [list \
        "strong inversion: nMOS 3.257 fF at VG 1.20 V, pMOS 2.992 fF at VG 0 V" \
        "    P level 0.35 V: nMOS 2.273 fF (69.8 %), pMOS 2.964 fF (99.1 %)" \
        "    N level 0.79 V: nMOS 3.128 fF (96.0 %), pMOS 2.196 fF (73.4 %)"]
    expect_equal [lindex $lines end] "     1.20     3.257      0.954"
}

case "cv: a log without the N level fails" {
    expect_error "the log has no line cv_n_level" { zu::cv::parse [cv_log {n ""}] }
}

case "cv: a log without vdd fails" {
    expect_error "the log has no line cv_vdd" { zu::cv::parse [cv_log {vdd ""}] }
}

case "cv: a garbled capacitance fails" {
    expect_error "line 6 holds '2.98x16E-15', which is not a number" { zu::cv::parse [cv_log {sweep1 "cv 0.6 2.98x16E-15 2.81272E-15"}] }
}

case "cv: a sweep line cut short fails" {
    expect_error "line 6 'cv 0.6 2.98616E-15' has 2 values, expected 3" { zu::cv::parse [cv_log {sweep1 "cv 0.6 2.98616E-15"}] }
}

case "cv: a negative capacitance fails" {
    expect_error "line 10 holds the capacitance -2.27317E-15, which is not positive" {
        zu::cv::parse [cv_log {p "cv_p_level 0.35 -2.27317E-15 2.96409E-15"}]
    }
}

case "cv: a level printed twice fails" {
    expect_error "line 12 repeats cv_p_level" { zu::cv::parse [cv_log {n "cv_p_level 0.79 3.12849E-15 2.19573E-15"}] }
}

case "cv: a sweep that stops one step before vdd fails" {
    expect_error "the sweep runs from 0 V to 0.6 V, not from 0 to vdd = 1.2 V" { zu::cv::parse [cv_log {sweep2 ""}] }
}

case "cv: a sweep that starts above 0 V fails" {
    expect_error "the sweep runs from 0.05 V to 1.2 V, not from 0 to vdd = 1.2 V" {
        zu::cv::parse [cv_log {sweep0 "cv 0.05 9.48321E-16 2.99243E-15"}]
    }
}

case "cv: a missing log fails" {
    expect_error "no ngspice log *absent.log" { zu::cv::read_log [file join $root build tests absent.log] }
}
