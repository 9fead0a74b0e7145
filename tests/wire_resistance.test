# Known-answer tests of bench/wire_resistance.tcl: tclsh tests/wire_resistance.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ladder $root/tests/cases/wire_resistance/ladder.spice

# figures printed by one run, as a dict; the exit status under the key status and the text under output
proc resistance {cells net from to} {
    global root
    set status 0
    if {[catch {exec tclsh $root/bench/wire_resistance.tcl $cells $net $from $to 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set result [dict create status $status output $output]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S*)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected {tolerance 1e-5}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# pieces carry 1, 2/3 and 1/3 A
test gate-line {port to three gates along 1 Ohm pieces} -body {
    set result [resistance $ladder A A gate:sky130_fd_pr__nfet_01v8]
    list [dict get $result status] [near [dict get $result r_eff_ohm] [expr {14.0 / 9.0}]] \
        [dict get $result from_terminals] [dict get $result to_terminals] [dict get $result wires_dropped]
} -result {0 1 1 3 1}

test reciprocal {gates to port gives the same figure} -body {
    set result [resistance $ladder A gate:sky130_fd_pr__nfet_01v8 A]
    near [dict get $result r_eff_ohm] [expr {14.0 / 9.0}]
} -result 1

# one finger has its drain and source the other way round
test diffusion {fingers to the cascode by either diffusion pin} -body {
    set result [resistance $ladder D diffusion:sky130_fd_pr__nfet_01v8:gate=A diffusion:sky130_fd_pr__nfet_01v8:gate=B]
    list [dict get $result status] [near [dict get $result r_eff_ohm] [expr {28.0 / 9.0}]] \
        [dict get $result from_terminals]
} -result {0 1 3}

# pieces carry 1, 1/2 and 1/2 A
test drain-only {the drain pin alone leaves out the swapped finger} -body {
    set result [resistance $ladder D drain:sky130_fd_pr__nfet_01v8:gate=A drain:sky130_fd_pr__nfet_01v8:gate=B]
    list [near [dict get $result r_eff_ohm] 3.0] [dict get $result from_terminals]
} -result {1 2}

test empty-group {a group with no terminal on the net fails} -body {
    set result [resistance $ladder A A gate:sky130_fd_pr__nfet_01v8_lvt]
    list [dict get $result status] [string match "*no terminal on net A*" [dict get $result output]]
} -result {1 1}

test filtered-empty {a filter that keeps no device fails} -body {
    set result [resistance $ladder D diffusion:sky130_fd_pr__nfet_01v8:gate=VSS D]
    list [dict get $result status] [string match "*no terminal*" [dict get $result output]]
} -result {1 1}

test island {a gate reached only through a dropped 1 GOhm piece fails} -body {
    set result [resistance $ladder A A gate:sky130_fd_pr__pfet_01v8]
    list [dict get $result status] [string match "*A__i2 is not connected*" [dict get $result output]]
} -result {1 1}

test foreign-node {a node off the net fails} -body {
    set result [resistance $ladder A D A]
    list [dict get $result status] [string match "*node D is on no wire*" [dict get $result output]]
} -result {1 1}

test no-wires {a net without wires fails} -body {
    set result [resistance $ladder C C diffusion:sky130_fd_pr__nfet_01v8]
    list [dict get $result status] [string match "*no wire resistor on net C*" [dict get $result output]]
} -result {1 1}

test bad-pin {an unknown pin fails} -body {
    set result [resistance $ladder A A collector:sky130_fd_pr__nfet_01v8]
    list [dict get $result status] [string match "*pin collector*" [dict get $result output]]
} -result {1 1}

test missing-file {a missing netlist fails} -body {
    set result [resistance [file rootname $ladder]_absent.spice A A gate:sky130_fd_pr__nfet_01v8]
    list [dict get $result status] [string match "*no file*" [dict get $result output]]
} -result {1 1}

cleanupTests
