# Known-answer tests of bench/noise_split.tcl: tclsh tests/noise_split.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set case $root/tests/cases/noise_split
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tersa_noise_split_[pid]]
file delete -force $work
file mkdir $work
configure -tmpdir $work

# The raw files come from divider.sp, run here; a failed run fails the whole test.
set raws [file join $work raws]
file mkdir $raws
foreach name {divider.sp cells.spice} {
    file copy $case/$name $raws
}
if {[catch {exec sh -c "cd '$raws' && exec ngspice -b divider.sp > divider.log 2>&1"} problem]} {
    puts stderr "noise_split.test: ngspice failed on divider.sp: $problem"
    exit 1
}
foreach name {divider_integrated.raw divider_spectrum.raw stage_spectrum.raw} {
    if {![file readable [file join $raws $name]]} {
        puts stderr "noise_split.test: ngspice wrote no $name"
        exit 1
    }
}

# exit status, output and the table rows by their first cell
proc split_run {raw {cells {}} {prefix xblk}} {
    global root case
    if {$cells eq ""} {
        set cells $case/cells.spice
    }
    set status 0
    if {[catch {exec tclsh $root/bench/noise_split.tcl $raw $cells $prefix 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set rows [dict create]
    foreach line [split $output "\n"] {
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] >= 3} {
            dict set rows [lindex $fields 0] [lrange $fields 1 end]
        }
    }
    return [dict create status $status output $output rows $rows]
}

proc share {result key} {
    lindex [dict get $result rows $key] end
}

proc power {result key} {
    lindex [dict get $result rows $key] end-1
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Each resistor's output noise power goes as its resistance over the square of its branch's:
# the upper branch of 100 + 300 + 1000 Ohm, or r2's 1000 Ohm.
set upper [expr {1400.0 * 1400.0}]
set weights [dict create IN [expr {400.0 / $upper}] kit [expr {1000.0 / $upper}] r2 [expr {1.0 / 1000.0}]]
set weight_sum [tcl::mathop::+ {*}[dict values $weights]]
proc expected {name} {
    global weights weight_sum
    expr {100.0 * [dict get $weights $name] / $weight_sum}
}

test shares-spectrum {shares of the divider's spectrum} -body {
    set result [split_run $raws/divider_spectrum.raw]
    list [dict get $result status] [near [share $result IN] [expected IN] 2e-3] \
        [near [share $result {xblk kitres IN,OUT}] [expected kit] 2e-3] [near [share $result r2] [expected r2] 2e-3] \
        [near [share $result wires] [expected IN] 2e-3] [share $result onoise_spectrum]
} -result {0 1 1 1 1 100.00}

test shares-integrated {shares of the divider's integrated plot} -body {
    set result [split_run $raws/divider_integrated.raw]
    list [dict get $result status] [near [share $result IN] [expected IN] 2e-3] \
        [near [share $result r2] [expected r2] 2e-3] [share $result onoise_total]
} -result {0 1 1 100.00}

# 4kT R with ngspice's constants, through the pole of r2 and 100 nF against 583 Ohm
test trapezoid {the wire net's power is the trapezoid of its squared density} -body {
    set pi [expr {acos(-1)}]
    set resistance [expr {1400.0 * 1000.0 / 2400.0}]
    set sum 0.0
    set previous {}
    foreach frequency {1e3 1e4 1e5 1e6} {
        set gain [expr {1.0 / (1.0 + pow(2 * $pi * $frequency * 100e-9 * $resistance, 2))}]
        set density [expr {4 * 1.38064852e-23 * 300.15 * 400 * pow(1000.0 / 2400.0, 2) * $gain}]
        if {$previous ne ""} {
            lassign $previous low below
            set sum [expr {$sum + 0.5 * ($frequency - $low) * ($density + $below)}]
        }
        set previous [list $frequency $density]
    }
    set result [split_run $raws/divider_spectrum.raw]
    list [near [power $result IN] $sum] [dict get [dict get $result rows] IN]
} -match glob -result {1 {2 * 11.90}}

test transistor-parts {a transistor counts once, its parts not again} -body {
    set result [split_run $raws/stage_spectrum.raw]
    set total [expr {[share $result xm1] + [share $result rload]}]
    list [dict get $result status] [near $total 100.0 1e-4] [lindex [dict get $result rows xm1] 0]
} -result {0 1 1}

test missing-raw {a missing raw file fails} -body {
    set result [split_run $case/absent.raw]
    list [dict get $result status] [string match "*no file*" [dict get $result output]]
} -result {1 1}

test missing-cells {a missing netlist fails} -body {
    set result [split_run $raws/divider_spectrum.raw $case/absent.spice]
    list [dict get $result status] [string match "*no file*" [dict get $result output]]
} -result {1 1}

test truncated-raw {a raw file cut short fails} -body {
    set lines [split [string trimright [slurp $raws/divider_spectrum.raw]] "\n"]
    set path [makeFile [join [lrange $lines 0 end-5] "\n"] truncated.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*where value*" [dict get $result output]]
} -cleanup {
    removeFile truncated.raw
} -result {1 1}

test garbled-value {a value that is no number fails} -body {
    set text [slurp $raws/divider_spectrum.raw]
    set path [makeFile [regsub {(\n 2\t)[^\n]+} $text {\1garbled}] garbled.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*not a number*" [dict get $result output]]
} -cleanup {
    removeFile garbled.raw
} -result {1 1}

test garbled-header {a raw file without its Values line fails} -body {
    set text [slurp $raws/divider_spectrum.raw]
    set path [makeFile [string map {"Values:\n" ""} $text] header.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*Values:*" [dict get $result output]]
} -cleanup {
    removeFile header.raw
} -result {1 1}

test not-ascii {a file that is no ascii raw file fails} -body {
    set path [makeFile "Binary:\n\x01\x02" binary.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*ascii*" [dict get $result output]]
} -cleanup {
    removeFile binary.raw
} -result {1 1}

# r2's total doubled, its parts not
test parts-disagree {a total that is not the sum of its parts fails} -body {
    set text [slurp $raws/divider_integrated.raw]
    set lines [split $text "\n"]
    set index [lsearch -regexp $lines {\tv\(onoise_total_r2\)\t}]
    regexp {^\t(\d+)\t} [lindex $lines $index] -> position
    set start [lsearch -exact $lines Values:]
    set row [expr {$start + 1 + $position}]
    set value [lindex [regexp -inline {\S+$} [lindex $lines $row]] 0]
    lset lines $row [regsub {\S+$} [lindex $lines $row] [expr {2.0 * $value}]]
    set path [makeFile [join $lines "\n"] doubled.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*parts of r2*" [dict get $result output]]
} -cleanup {
    removeFile doubled.raw
} -result {1 1}

# r2 and its thermal part doubled
test sum-disagrees {generators that do not add up to the output noise fail} -body {
    set lines [split [slurp $raws/divider_integrated.raw] "\n"]
    set start [lsearch -exact $lines Values:]
    foreach name {onoise_total_r2 onoise_total_r2_thermal} {
        set index [lsearch -regexp $lines "\\tv\\($name\\)\\t"]
        regexp {^\t(\d+)\t} [lindex $lines $index] -> position
        set row [expr {$start + 1 + $position}]
        set value [lindex [regexp -inline {\S+$} [lindex $lines $row]] 0]
        lset lines $row [regsub {\S+$} [lindex $lines $row] [expr {2.0 * $value}]]
    }
    set path [makeFile [join $lines "\n"] overshoot.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*counted twice*" [dict get $result output]]
} -cleanup {
    removeFile overshoot.raw
} -result {1 1}

test no-generators {a noise run without its generators fails} -body {
    set text "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
    append text "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
    append text "Values:\n 0\t1e3\n\t1e-9\n\n 1\t1e4\n\t1e-9\n"
    set path [makeFile $text bare.raw]
    set result [split_run $path]
    list [dict get $result status] [string match "*no generator*" [dict get $result output]]
} -cleanup {
    removeFile bare.raw
} -result {1 1}

test unknown-wire {a wire missing from the netlist fails} -body {
    set text [regsub -line {^Rw1 .*$} [slurp $case/cells.spice] {}]
    set path [makeFile $text cells_short.spice]
    set result [split_run $raws/divider_spectrum.raw $path]
    list [dict get $result status] [string match "*nowhere: rw1*" [dict get $result output]]
} -cleanup {
    removeFile cells_short.spice
} -result {1 1}

test wrong-prefix {a prefix with no generator under it fails} -body {
    set result [split_run $raws/divider_spectrum.raw {} xdut.xch.xfe]
    list [dict get $result status] [string match "*under xdut.xch.xfe*" [dict get $result output]]
} -result {1 1}

cleanupTests
file delete -force $work
