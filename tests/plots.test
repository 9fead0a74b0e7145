# Tests of the datasheet's plotting script on broken tables: tclsh tests/plots.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tersa_plots_[pid]]
file delete -force $work
file mkdir $work

# exit status and the last line printed by one figure
proc plot {args} {
    global root
    set status 0
    if {[catch {exec tclsh $root/doc/plots.tcl {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] "\n"] end]]
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# A wrdata table of a pulse at 100 ns, from 0 to the given end, in steps of 1 ns.
proc pulse_table {folder corner names end_ns} {
    set text " [join $names {  }]\n"
    for {set step 0} {$step <= $end_ns} {incr step} {
        set row {}
        foreach name $names {
            lappend row [expr {$name eq "time" ? $step * 1e-9 : ($step > 100 && $step < 120 ? 0.08 : 0.0)}]
        }
        append text " [join $row {  }]\n"
    }
    spill [file join $folder spec pulse $corner pulse_trim.txt] $text
}

set bins_header {corner point sheet_ohm_sq trp_v trp_pct bin gain_mv_fc tpeak_ns gain_untrimmed_mv_fc tpeak_untrimmed_ns}

proc bins_table {name rows {header {}}} {
    global work bins_header
    if {$header eq {}} {
        set header $bins_header
    }
    set text "[join $header \t]\n"
    foreach row $rows {
        append text "[join $row \t]\n"
    }
    spill [file join $work $name.tsv] $text
}

set sweep {
    {tt trp-3.5 313.4 0.4825 -3.5 1 20.40 9.92 20.51 9.42}
    {tt trp-2.5 316.7 0.4875 -2.5 2 20.50 9.52 20.50 9.52}
}

# pulse at the corners

test pulse-missing-corner {a corner with no table fails} -body {
    pulse_table $work/pulse tt {time outd} 600
    plot pulse_corners $work/out.png $work/pulse tt,ss_hot
} -match glob -result {1 {*no file*ss_hot/pulse_trim.txt}}

test pulse-missing-column {a table without outd fails} -body {
    pulse_table $work/nooutd tt {time vsup} 600
    plot pulse_corners $work/out.png $work/nooutd tt
} -match glob -result {1 {*no column outd*}}

test pulse-short {a table that ends inside the plotted window fails} -body {
    pulse_table $work/short tt {time outd} 150
    plot pulse_corners $work/out.png $work/short tt
} -result {1 {plots: 'tt' does not span -10 to 80}}

# gain and peak time against the reading

test bins-missing-table {a missing table fails} -body {
    plot bins $work/out.png [bins_table sweep $sweep] $work/none.tsv
} -match glob -result {1 {plots: no file */none.tsv}}

test bins-missing-column {a table without the untrimmed peak time fails} -body {
    set rows [lmap row $sweep {lrange $row 0 end-1}]
    plot bins $work/out.png [bins_table short $rows [lrange $bins_header 0 end-1]]
} -match glob -result {1 {*has no column tpeak_untrimmed_ns*}}

test bins-nan {a point without a gain fails} -body {
    plot bins $work/out.png [bins_table nan [list [lreplace [lindex $sweep 0] 6 6 nan] [lindex $sweep 1]]]
} -result {1 {plots: the y values of 'tt, trimmed': 'nan' is not a number}}

test bins-two-corners {a table of two corners fails} -body {
    plot bins $work/out.png [bins_table mixed [list [lindex $sweep 0] [lreplace [lindex $sweep 1] 0 0 ss_cold]]]
} -match glob -result {1 {*holds corners ss_cold tt, not one}}

test bins-no-edge {a sweep inside one bin fails} -body {
    plot bins $work/out.png [bins_table flat [list [lindex $sweep 1] [lreplace [lindex $sweep 1] 4 4 2.5]]]
} -match glob -result {1 {*crosses no bin edge}}

test unknown-figure {a figure the script does not draw fails} -body {
    plot noise_spectrum $work/out.png
} -match glob -result {1 {plots: usage: plots.tcl *}}

test no-picture {no failed figure leaves a picture} -body {
    file exists $work/out.png
} -result 0

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
