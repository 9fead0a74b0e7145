# Known-answer tests of bench/agreement.tcl: tclsh tests/agreement.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The cases are copied here, because the test sets their times against a layout of its own.
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tersa_agreement_[pid]]
file delete -force $work
file mkdir $work
foreach folder [glob -directory $root/tests/cases -type d agreement_*] {
    file copy $folder $work
}
set now [clock seconds]
set layout $work/tersa_frontend.mag
set stream [open $layout w]
puts $stream "magic"
close $stream
file mtime $layout [expr {$now - 3600}]
foreach report [glob $work/agreement_*/report.json] {
    file mtime $report [expr {$now - 60}]
}

# exit status, standard output and error of one check
proc agreement {c rc pending args} {
    global root work layout
    if {[llength $args] == 0} {
        set args [list $layout]
    }
    set command [list tclsh $root/bench/agreement.tcl $work/agreement_$c/report.json \
        $work/agreement_$rc/report.json $work/agreement_pending/$pending {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# the table's row of one figure and corner: C, RC and the difference in percent
proc row {output figure corner} {
    foreach line [split $output "\n"] {
        if {[lrange $line 0 1] eq [list $figure $corner]} {
            return [list [lindex $line 2] [lindex $line 3] [string trimright [lindex $line 4] %]]
        }
    }
    return {}
}

test agree-1pct {every figure 1% off, either way, passes without the pending row} -body {
    lassign [agreement c rc_1pct unlisted] status output
    list $status [row $output pulse.gain_mv_fc tt] [row $output noise.enc_e ff_hot] \
        [row $output noise.transfer_shape tt] [regexp -all -line {^(pulse|noise)\.\w+ } $output] \
        [string match "*miss*" $output]
} -result {0 {20 20.2 +1.00} {1600 1584 -1.00} {0.45 0.4455 -1.00} 8 0}

test agree-below {gain 3% below at tt fails without the pending row} -body {
    lassign [agreement c rc_below unlisted] status output
    list $status [row $output pulse.gain_mv_fc tt] [regexp -line {^miss: pulse.gain_mv_fc at tt: -3.00%$} $output] \
        [regexp -all -line {^miss: } $output]
} -result {1 {20 19.4 -3.00} 1 1}

test agree-below-listed {gain 3% below at tt passes with the pending row, and prints the miss} -body {
    lassign [agreement c rc_below listed] status output
    list $status [regexp -line {^listed miss: pulse.gain_mv_fc at tt: -3.00%$} $output] \
        [regexp -all -line {^listed miss: } $output]
} -result {0 1 1}

test agree-above {peaking time 3% above at ff_hot fails without the pending row} -body {
    lassign [agreement c rc_above unlisted] status output
    list $status [row $output pulse.tpeak_ns ff_hot] [regexp -line {^miss: pulse.tpeak_ns at ff_hot: \+3.00%$} $output]
} -result {1 {11 11.33 +3.00} 1}

test agree-above-listed {peaking time 3% above at ff_hot passes with the pending row} -body {
    lassign [agreement c rc_above listed] status output
    list $status [regexp -line {^listed miss: pulse.tpeak_ns at ff_hot: \+3.00%$} $output]
} -result {0 1}

test agree-swapped {the runs given the other way round: the difference is taken of the first} -body {
    lassign [agreement rc_below c unlisted] status output
    list $status [row $output pulse.gain_mv_fc tt]
} -result {1 {19.4 20 +3.09}}

test agree-listed-clean {a pending row that no figure needs is noted, and passes} -body {
    lassign [agreement c rc_1pct listed] status output
    list $status [string match "*still lists frontend_rc_agreement*" $output]
} -result {0 1}

test agree-missing-report {a missing report is refused} -body {
    lassign [agreement c none unlisted] status output
    list $status [string match "*no file*agreement_none/report.json*" $output]
} -result {2 1}

test agree-garbled {a report cut short is refused} -body {
    lassign [agreement c rc_garbled unlisted] status output
    list $status [string match "*is not JSON*" $output]
} -result {2 1}

test agree-unstructured {JSON that is no signoff report is refused} -body {
    lassign [agreement c rc_unstructured unlisted] status output
    list $status [string match "*has no checks.spec.status*" $output]
} -result {2 1}

test agree-no-corner {a report with no noise run at ff_hot is refused} -body {
    lassign [agreement c rc_no_corner unlisted] status output
    list $status [string match "*no run of noise at ff_hot*" $output]
} -result {2 1}

test agree-nan {a figure that reads nan is refused} -body {
    lassign [agreement c rc_nan listed] status output
    list $status [string match "*enc_e reads 'nan', not a number*" $output]
} -result {2 1}

test agree-voided {figures of a run that signoff did not judge are refused} -body {
    lassign [agreement c rc_voided unlisted] status output
    list $status [string match "*noise.enc_e = 1584 at ff_hot is not among the values that the run judged*" $output]
} -result {2 1}

test agree-same {one report given twice is refused} -body {
    lassign [agreement c c unlisted] status output
    list $status [string match "*both reports are of the run tersa*" $output]
} -result {2 1}

test agree-stale {a report older than the layout is refused, even with the pending row} -setup {
    file mtime $work/agreement_rc_1pct/report.json [expr {$now - 7200}]
} -body {
    lassign [agreement c rc_1pct listed] status output
    list $status [string match "*agreement_rc_1pct/report.json is not newer than*tersa_frontend.mag*" $output]
} -cleanup {
    file mtime $work/agreement_rc_1pct/report.json [expr {$now - 60}]
} -result {2 1}

test agree-no-layout {a layout that is not there is refused} -body {
    lassign [agreement c rc_1pct unlisted $work/none.mag] status output
    list $status [string match "*no file*none.mag*" $output]
} -result {2 1}

test agree-no-pending {a missing pending list is refused} -body {
    lassign [agreement c rc_1pct none] status output
    list $status [string match "*no file*agreement_pending/none*" $output]
} -result {2 1}

file delete -force $work

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
