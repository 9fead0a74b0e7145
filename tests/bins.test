# Known-answer tests of the bin bench's measurements: tclsh tests/bins.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/bench/bins.tcl

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

proc near_all {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values answer $expected {
        if {![near $value $answer]} {
            return 0
        }
    }
    return 1
}

set edges {-0.09 -0.03 0.03 0.09}
set kit_line {.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)}
set kit_text "* parameters\n$kit_line\n.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}\n"

# points

test edge-points {0.5% each side of the four edges, and +-15%, with their bins} -body {
    set shares {}
    set bins {}
    foreach pair [bins::edge_points $edges 0.005 0.15] {
        lappend shares [lindex $pair 0]
        lappend bins [lindex $pair 1]
    }
    list [near_all $shares {-0.15 -0.095 -0.085 -0.035 -0.025 0.025 0.035 0.085 0.095 0.15}] $bins
} -result {1 {0 0 1 1 2 2 3 3 4 4}}

test edge-points-guard {a guard as wide as half a bin is refused} -body {
    bins::edge_points $edges 0.03 0.15
} -returnCodes error -match glob -result {edges -0.09 and -0.03 are not apart*}

test edge-points-span {a span inside the outer edges is refused} -body {
    bins::edge_points $edges 0.005 0.09
} -returnCodes error -match glob -result {a span of 0.09 does not reach*}

test edge-points-garbled {a word among the edges is refused} -body {
    bins::edge_points {-0.09 x 0.03 0.09} 0.005 0.15
} -returnCodes error -result {'x' is not a number}

# A resistor of 200 ohm plus 20 squares reads 1 mV per ohm/sq and 10 mV fixed at 50 uA, so
# 0.5 V needs 490 ohm/sq and 0.4525 V needs 442.5 ohm/sq.
test sheet-affine {the sheet value for a reading, on a resistor with a fixed part} -body {
    set probes {277 0.287 370 0.380}
    list [near [bins::sheet_for 0.5 $probes] 490.0] [near [bins::sheet_for 0.4525 $probes] 442.5]
} -result {1 1}

test sheet-affine-order {the probe runs in either order give the same sheet value} -body {
    near [bins::sheet_for 0.5 {370 0.380 277 0.287}] 490.0
} -result 1

test sheet-flat {two probe runs with one reading are refused} -body {
    bins::sheet_for 0.5 {277 0.45 370 0.45}
} -returnCodes error -match glob -result {*not rising}

test sheet-falling {a reading that falls as the sheet value rises is refused} -body {
    bins::sheet_for 0.5 {277 0.57 370 0.43}
} -returnCodes error -match glob -result {*not rising}

test sheet-missing {one probe run is not enough} -body {
    bins::sheet_for 0.5 {277 0.43}
} -returnCodes error -match glob -result {two probe runs*}

# kit header

test kit-sheet {nominal and step of the kit's low file, and its value at factor 1} -body {
    set kit [bins::kit_sheet $kit_text]
    list $kit [near [bins::sheet_at $kit 1] 277.0] [near [bins::sheet_at {325.0 45.0} 1] 370.0]
} -result {{325.0 -48.0} 1 1}

test kit-sheet-missing {a file that does not set the sheet value is refused} -body {
    bins::kit_sheet "* parameters\n.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}\n"
} -returnCodes error -result {0 lines set sw_sky130_fd_pr__res_high_po_rs, not one}

test kit-sheet-twice {a file that sets it twice is refused} -body {
    bins::kit_sheet "$kit_line\n$kit_line\n"
} -returnCodes error -result {2 lines set sw_sky130_fd_pr__res_high_po_rs, not one}

test with-sheet {the sheet value is set, its process statistics and the other lines kept} -body {
    set lines [split [bins::with_sheet $kit_text 442.5] "\n"]
    list [lindex $lines 1] [lindex $lines 2]
} -result {{.param sw_sky130_fd_pr__res_high_po_rs = {442.5} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)} {.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}}}

test with-sheet-missing {a file without the sheet value is refused} -body {
    bins::with_sheet "* nothing\n" 300
} -returnCodes error -result {0 lines set sw_sky130_fd_pr__res_high_po_rs, not one}

set header [join {
    "* ff_hot"
    ".param corner_factor=1"
    ".include /kit/combined/continuous/parameters_fet_ff.spice"
    ".include /kit/combined/continuous/parameters_res_high.spice"
    ".include /kit/combined/continuous/parameters_cap_high.spice"
    ".temp 85"
} "\n"]

test header-swap {the resistor parameters, and only they, come from the point's copy} -body {
    set kit [bins::resistor_include $header]
    set lines [split [bins::swap_include $header $kit /run/parameters_res.spice] "\n"]
    list $kit [lrange $lines 2 4]
} -result {/kit/combined/continuous/parameters_res_high.spice {{.include /kit/combined/continuous/parameters_fet_ff.spice} {.include /run/parameters_res.spice} {.include /kit/combined/continuous/parameters_cap_high.spice}}}

test header-without-resistors {a header with no resistor parameters is refused} -body {
    bins::resistor_include "* tt\n.temp 27\n"
} -returnCodes error -result {the header includes 0 resistor parameter files, not one}

# decks and logs

set pulse_deck [join {
    "* pulse"
    ".include ../analog/tersa_channel.spice"
    ".include fixture.inc"
    ".control"
    ".include wafer_probe.inc"
    "tran 0.05n 600n 0 0.1n"
    ".include bin2.inc"
    ".endc"
    ".end"
} "\n"]

test point-deck {own title, header and cells first, includes absolute, reading printed after the probe} -body {
    split [bins::point_deck "point" $pulse_deck /work/bench /run/header.spice /run/cells.spice] "\n"
} -result {{* point} {.include /run/header.spice} {.include /run/cells.spice} {.include /work/analog/tersa_channel.spice} {.include /work/bench/fixture.inc} .control {.include /work/bench/wafer_probe.inc} {print trp_v} {tran 0.05n 600n 0 0.1n} {.include /work/bench/bin2.inc} .endc .end {}}

test point-deck-no-probe {a pulse deck without the probe step is refused} -body {
    bins::point_deck "point" "* pulse\n.control\ntran 1n 10n\n.endc\n.end\n" /work/bench /h /c
} -returnCodes error -result {the pulse deck includes wafer_probe.inc 0 times, not once}

set log "No. of Data Rows : 1\ntrim_bin = 1.0000000000e+00\ntrp_v = 4.5750000000e-01\nNo. of Data Rows : 6001\n"

test log-values {the reading and the bin from an ngspice log} -body {
    set values [bins::log_values $log {trp_v trim_bin}]
    list [near [dict get $values trp_v] 0.4575] [near [dict get $values trim_bin] 1.0]
} -result {1 1}

test log-missing {a log without the reading fails} -body {
    bins::log_values "trim_bin = 1.0000000000e+00\n" {trp_v trim_bin}
} -returnCodes error -result {the log prints 0 values of trp_v, not one}

test log-garbled {a reading that is no number fails} -body {
    bins::log_values "trp_v = 4.57x-01\ntrim_bin = 1.0\n" {trp_v trim_bin}
} -returnCodes error -result {the log prints 0 values of trp_v, not one}

test log-probe-fault {a probe fault in the log fails} -body {
    bins::log_values "probe fault: TRP reads 0.3 V at 50 uA\n$log" {trp_v trim_bin}
} -returnCodes error -match glob -result {ngspice: probe fault*}

test log-error {an ngspice error in the log fails} -body {
    bins::log_values "$log\nError: no such vector trp_v\n" {trp_v trim_bin}
} -returnCodes error -match glob -result {ngspice: Error*}

test log-timestep {a transient that stopped fails} -body {
    bins::log_values "$log\ndoAnalyses: TRAN:  Timestep too small\n" {trp_v trim_bin}
} -returnCodes error -match glob -result {ngspice: doAnalyses*}

# checks and table

test landing-on-target {a reading 0.02 points from its target in the expected bin} -body {
    bins::landing -0.095 0.45260 0.5 0 0.0 0 0.0005
} -result {}

test landing-off-target {a reading 0.1 points from its target} -body {
    bins::landing -0.095 0.45300 0.5 0 0.0 0 0.0005
} -result {{TRP reads -9.400% against -9.500%}}

test landing-sign {a reading on the other side of nominal} -body {
    bins::landing 0.085 0.45750 0.5 3 3.0 3 0.0005
} -result {{TRP reads -8.500% against +8.500%}}

test landing-deck-bin {the deck in the bin above} -body {
    bins::landing -0.035 0.48250 0.5 1 2.0 1 0.0005
} -result {{the deck sets bin 2, not 1}}

test landing-procedure-bin {the trim procedure in the bin below} -body {
    bins::landing -0.025 0.48750 0.5 2 2.0 1 0.0005
} -result {{the trim procedure gives bin 1, not 2}}

test landing-no-target {with no target the deck is held to the trim procedure} -body {
    list [bins::landing {} 0.42780 0.5 {} 0.0 0 0.0005] [bins::landing {} 0.42780 0.5 {} 1.0 0 0.0005]
} -result {{} {{the deck sets bin 1, not 0}}}

test landing-garbled {a missing reading fails} -body {
    bins::landing -0.095 nan 0.5 0 0.0 0 0.0005
} -returnCodes error -result {'nan' is not a number}

test procedure-bins {the trim procedure's bins 0.5% on each side of -9% and +9%} -body {
    list [bins::procedure_bin 0.4525] [bins::procedure_bin 0.4575] \
        [bins::procedure_bin 0.5425] [bins::procedure_bin 0.5475]
} -result {0 1 3 4}

test procedure-fault {a reading beyond 25% is a probe fault} -body {
    bins::procedure_bin 0.3
} -returnCodes error -match glob -result {the trim procedure failed: *ProbeFault*}

test procedure-edges {the trim procedure's edges and probe constants} -body {
    set procedure [bins::procedure]
    list [dict get $procedure edges] [near [dict get $procedure nominal] 0.5] \
        [near [dict get $procedure current] 50e-6] [near [dict get $procedure temperature] 27.0]
} -result {{-0.09 -0.03 0.03 0.09} 1 1 1}

test table {a header and one row of the table} -body {
    split [bins::table [list [dict create corner tt point trp-9.5 sheet_ohm_sq 287.4321 trp_v 0.452512 \
        trp_pct -9.4976 bin 0.0 gain_mv_fc 19.512 tpeak_ns 9.91 gain_untrimmed_mv_fc 20.3 \
        tpeak_untrimmed_ns 8.7 peak_mv 78.0]]] "\n"
} -result [list [join $bins::columns \t] [join {tt trp-9.5 287.432 0.45251 -9.498 0 19.51 9.91 20.30 8.70} \t] {}]

test table-missing {a row without its gain fails} -body {
    bins::table [list [dict create corner tt point trp-9.5 sheet_ohm_sq 287.4 trp_v 0.4525 trp_pct -9.5 bin 0]]
} -returnCodes error -result {a table row lacks gain_mv_fc}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
