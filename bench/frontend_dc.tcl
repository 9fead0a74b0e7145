#!/usr/bin/env tclsh
# TERSA front-end DC bench: the extracted block and its schematic in one operating point

namespace eval frontend_dc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable schematic {analog/tersa_frontend.spice analog/tersa_preamp.spice analog/tersa_refamp.spice}
    variable cells {tersa_frontend tersa_preamp tersa_refamp}
}

source [file join $frontend_dc::root bench bins.tcl]

# The schematic's subcircuits under names of their own, so that they can sit beside the
# netlist that signoff supplies, which defines the same names.
proc frontend_dc::renamed_schematic {text} {
    variable cells
    set pattern "\\m([join $cells |])\\M"
    regsub -all -nocase $pattern $text {\1_schematic} text
    foreach cell $cells {
        set count [regexp -all -nocase -line "^\\.subckt\\s+${cell}_schematic\\s" $text]
        if {$count != 1} {
            error "the schematic defines $cell $count times, not once"
        }
    }
    return $text
}

# The bench's deck: a title, the corner's header and cells, the renamed schematic, then the
# deck's own lines with its includes made absolute.
proc frontend_dc::deck {body bench header netlist schematic} {
    set lines [split [string trimright $body "\n"] "\n"]
    set result [list [lindex $lines 0] ".include $header" ".include $netlist" ".include $schematic"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $bench $path]]"
        }
        lappend result $line
    }
    return "[join $result "\n"]\n"
}

# Any sign of trouble in the log fails the run, whatever ngspice returned.
proc frontend_dc::check_log {path} {
    foreach line [split [bins::slurp $path] "\n"] {
        if {[regexp -nocase {error|no such|not found|singular|too small|abort|cannot|can't|probe fault|failed} $line]
                && ![regexp -nocase {gmin stepping failed|source stepping failed} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

proc frontend_dc::main {} {
    variable root
    variable schematic
    set folder [bins::run_folder]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set bench [file join $root bench]

    set text {}
    foreach path $schematic {
        append text [bins::slurp [file join $root $path]] "\n"
    }
    set copy [file join $folder tersa_frontend_schematic.spice]
    bins::spill $copy [renamed_schematic $text]
    bins::spill [file join $folder frontend_dc.spice] \
        [deck [bins::slurp [file join $bench frontend_dc.spice]] $bench $header $netlist $copy]

    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b frontend_dc.spice > frontend_dc.log 2>&1"}]} {
        error "ngspice failed, see [file join $folder frontend_dc.log]"
    }
    check_log [file join $folder frontend_dc.log]
    measure::frontend_dc $folder
}

if {[info script] eq $argv0} {
    if {[catch {frontend_dc::main} message]} {
        puts stderr "frontend_dc: $message"
        exit 1
    }
}
