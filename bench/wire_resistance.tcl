#!/usr/bin/env tclsh
# Effective resistance of one extracted net: tclsh bench/wire_resistance.tcl CELLS NET FROM TO

namespace eval netlist {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

namespace eval wires {
    # Magic writes 1e9 to 1e14 Ohm pieces inside rails
    variable largest 1e6

    variable pins {drain 0 gate 1 source 2 body 3}
}

# Subcircuits of a SPICE file as a dict: name -> element key -> element.
# Elements outside any subcircuit go under the empty name; keys are lower case.
proc netlist::load {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set lines {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$line_number: continuation before any card"
            }
            lassign [lindex $lines end] first card
            lset lines end [list $first "$card [string range $line 1 end]"]
            continue
        }
        lappend lines [list $line_number $line]
    }

    set cells [dict create {} {}]
    set current {}
    foreach entry $lines {
        lassign $entry line_number card
        set tokens [regexp -all -inline {\S+} $card]
        set head [string tolower [lindex $tokens 0]]
        switch -glob -- $head {
            .subckt {
                if {$current ne ""} {
                    error "$path:$line_number: .subckt inside $current"
                }
                set current [string tolower [lindex $tokens 1]]
                if {$current eq "" || [dict exists $cells $current]} {
                    error "$path:$line_number: subcircuit '$current' empty or defined twice"
                }
                dict set cells $current {}
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$line_number: .ends outside a subcircuit"
                }
                set current {}
            }
            .* {}
            {[a-z]*} {
                set element [element $tokens]
                dict set element line $line_number
                set key [string tolower [lindex $tokens 0]]
                if {[dict exists $cells $current $key]} {
                    error "$path:$line_number: element [lindex $tokens 0] defined twice"
                }
                dict set cells $current $key $element
            }
            default {
                error "$path:$line_number: cannot read '$card'"
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $cells
}

# Nodes, model and value of one element card
proc netlist::element {tokens} {
    set name [lindex $tokens 0]
    set kind [string tolower [string index $name 0]]
    set element [dict create name $name kind $kind nodes {} model {} value {}]
    switch -- $kind {
        r - c - l {
            dict set element nodes [lrange $tokens 1 2]
            dict set element value [lindex $tokens 3]
        }
        m {
            dict set element nodes [lrange $tokens 1 4]
            dict set element model [lindex $tokens 5]
        }
        x {
            set words {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0 || [string tolower $token] eq "params:"} break
                lappend words $token
            }
            dict set element nodes [lrange $words 0 end-1]
            dict set element model [lindex $words end]
        }
        default {
            dict set element nodes [lrange $tokens 1 end]
        }
    }
    return $element
}

# SPICE number with an optional scale suffix
proc netlist::value {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpf\])?(ohm)?\$" $text -> mantissa scale]} {
        error "'$text' is not a value"
    }
    set scale [string tolower $scale]
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $scale]}]
}

# Extracted node names carry their net before "__"
proc netlist::net {node} {
    regsub {__.*$} $node {} net
    return $net
}

proc netlist::same {first second} {
    string equal -nocase $first $second
}

# The one subcircuit holding wire resistors of the net
proc wires::block {cells net} {
    set found {}
    dict for {cell elements} $cells {
        dict for {key element} $elements {
            if {[dict get $element kind] eq "r" && [on_net $element $net]} {
                lappend found $cell
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "no wire resistor on net $net"
    }
    if {[llength $found] > 1} {
        error "wire resistors of net $net in several subcircuits: [join $found {, }]"
    }
    return [lindex $found 0]
}

proc wires::on_net {element net} {
    foreach node [dict get $element nodes] {
        if {![netlist::same [netlist::net $node] $net]} {
            return 0
        }
    }
    return 1
}

# Terminal nodes of a group: a node name or PIN:MODEL[:PIN=NET...].
# The pin "diffusion" takes drain and source alike, because Magic orders them arbitrarily.
proc wires::terminals {elements net group} {
    variable pins
    set fields [split $group :]
    if {[llength $fields] == 1} {
        return [list $group]
    }
    set filters [lassign $fields pin model]
    set pin [string tolower $pin]
    if {$pin ne "diffusion" && ![dict exists $pins $pin]} {
        error "'$group': pin $pin is not one of drain, gate, source, body, diffusion"
    }
    set conditions {}
    foreach filter $filters {
        if {![regexp {^(\w+)=(.+)$} $filter -> other other_net]} {
            error "'$group': '$filter' is not PIN=NET"
        }
        lappend conditions [string tolower $other] $other_net
    }

    set nodes {}
    dict for {key element} $elements {
        if {[dict get $element kind] ni {m x} || ![netlist::same [dict get $element model] $model]} continue
        set device_nodes [dict get $element nodes]
        if {[llength $device_nodes] != 4} {
            error "[dict get $element name] of $model has [llength $device_nodes] pins, not drain gate source body"
        }
        set keep 1
        foreach {other other_net} $conditions {
            if {![pin_on $device_nodes $other $other_net]} {
                set keep 0
            }
        }
        if {!$keep} continue
        foreach node [pin_nodes $device_nodes $pin] {
            if {[netlist::same [netlist::net $node] $net]} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

proc wires::pin_nodes {device_nodes pin} {
    variable pins
    if {$pin eq "diffusion"} {
        return [list [lindex $device_nodes 0] [lindex $device_nodes 2]]
    }
    if {![dict exists $pins $pin]} {
        error "pin $pin is not one of drain, gate, source, body, diffusion"
    }
    return [list [lindex $device_nodes [dict get $pins $pin]]]
}

proc wires::pin_on {device_nodes pin net} {
    foreach node [pin_nodes $device_nodes $pin] {
        if {[netlist::same [netlist::net $node] $net]} {
            return 1
        }
    }
    return 0
}

# Conductance added between a node and one neighbour
proc wires::connect {name other conductance} {
    upvar 1 $name neighbours
    if {[dict exists $neighbours $other]} {
        set conductance [expr {[dict get $neighbours $other] + $conductance}]
    }
    dict set neighbours $other $conductance
}

# Power-equivalent resistance, sum of I V over the terminals at 1 A, by node elimination
proc wires::resistance {resistors sources sinks} {
    variable largest
    array set adjacent {}
    set count 0
    set dropped 0
    set spelling [dict create]
    foreach node [concat $sources $sinks] {
        dict set spelling [string tolower $node] $node
    }
    foreach element $resistors {
        set ohm [netlist::value [dict get $element value]]
        if {$ohm > $largest} {
            incr dropped
            continue
        }
        if {$ohm <= 0} {
            error "[dict get $element name] has $ohm Ohm"
        }
        lassign [string tolower [dict get $element nodes]] a b
        if {$a eq $b} continue
        foreach {from to} [list $a $b $b $a] {
            if {![info exists adjacent($from)]} {
                set adjacent($from) {}
            }
            connect adjacent($from) $to [expr {1.0 / $ohm}]
        }
        incr count
    }

    # injections, 1 A in total each way
    set inject [dict create]
    foreach node $sources {
        dict set inject [string tolower $node] 0.0
    }
    foreach node $sinks {
        dict set inject [string tolower $node] 0.0
    }
    foreach node [dict keys $inject] {
        if {![info exists adjacent($node)]} {
            error "terminal node [dict get $spelling $node] is on no wire below $largest Ohm"
        }
    }
    foreach node $sources {
        dict set inject [string tolower $node] [expr {[dict get $inject [string tolower $node]] + 1.0 / [llength $sources]}]
    }
    foreach node $sinks {
        dict set inject [string tolower $node] [expr {[dict get $inject [string tolower $node]] - 1.0 / [llength $sinks]}]
    }

    # connected part around the first source
    set start [string tolower [lindex $sources 0]]
    set reached [dict create $start 1]
    set queue [list $start]
    for {set index 0} {$index < [llength $queue]} {incr index} {
        set node [lindex $queue $index]
        foreach next [dict keys $adjacent($node)] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    foreach node [dict keys $inject] {
        if {![dict exists $reached $node]} {
            error "terminal node [dict get $spelling $node] is not connected to [lindex $sources 0] through the net's wires"
        }
    }
    foreach node [array names adjacent] {
        if {![dict exists $reached $node]} {
            unset adjacent($node)
        }
    }
    array set current {}
    foreach node [array names adjacent] {
        set current($node) 0.0
    }
    dict for {node amps} $inject {
        set current($node) $amps
    }

    # eliminate every node but the reference, fewest neighbours first
    set reference [string tolower [lindex $sinks 0]]
    array set bucket {}
    foreach node [array names adjacent] {
        if {$node ne $reference} {
            lappend bucket([dict size $adjacent($node)]) $node
        }
    }
    set steps {}
    set remaining [expr {[array size adjacent] - 1}]
    while {$remaining > 0} {
        set degree 0
        while {![info exists bucket($degree)] || [llength $bucket($degree)] == 0} {
            if {[incr degree] > $remaining} {
                error "elimination lost track of $remaining nodes"
            }
        }
        set node [lindex $bucket($degree) end]
        set bucket($degree) [lrange $bucket($degree) 0 end-1]
        if {![info exists adjacent($node)] || [dict size $adjacent($node)] != $degree} continue

        set neighbours $adjacent($node)
        set total 0.0
        dict for {other conductance} $neighbours {
            set total [expr {$total + $conductance}]
        }
        lappend steps [list $node $neighbours $total $current($node)]
        dict for {other conductance} $neighbours {
            dict unset adjacent($other) $node
            set current($other) [expr {$current($other) + $current($node) * $conductance / $total}]
        }
        set others [dict keys $neighbours]
        foreach first $others {
            set first_conductance [dict get $neighbours $first]
            foreach second $others {
                if {$first eq $second} continue
                connect adjacent($first) $second [expr {$first_conductance * [dict get $neighbours $second] / $total}]
            }
        }
        unset adjacent($node)
        foreach other $others {
            if {$other ne $reference} {
                lappend bucket([dict size $adjacent($other)]) $other
            }
        }
        incr remaining -1
    }

    # back substitution
    array set voltage [list $reference 0.0]
    foreach step [lreverse $steps] {
        lassign $step node neighbours total amps
        set sum $amps
        dict for {other conductance} $neighbours {
            set sum [expr {$sum + $conductance * $voltage($other)}]
        }
        set voltage($node) [expr {$sum / $total}]
    }

    set power 0.0
    dict for {node amps} $inject {
        set power [expr {$power + $amps * $voltage($node)}]
    }
    return [list $power $count $dropped [dict size $reached]]
}

proc wires::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh bench/wire_resistance.tcl CELLS NET FROM TO"
    }
    lassign $arguments path net from to
    set cells [netlist::load $path]
    set block [block $cells $net]
    set elements [dict get $cells $block]

    set resistors {}
    dict for {key element} $elements {
        if {[dict get $element kind] eq "r" && [on_net $element $net]} {
            lappend resistors $element
        }
    }
    set groups {}
    foreach group [list $from $to] {
        set nodes [terminals $elements $net $group]
        if {[llength $nodes] == 0} {
            error "'$group' has no terminal on net $net in [expr {$block eq {} ? {the top level} : $block}]"
        }
        lappend groups $nodes
    }
    lassign [resistance $resistors {*}$groups] power count dropped reached

    puts "subcircuit = $block"
    puts "wires = $count"
    puts "wires_dropped = $dropped"
    puts "nodes = $reached"
    puts "from_terminals = [llength [lindex $groups 0]]"
    puts "to_terminals = [llength [lindex $groups 1]]"
    puts "r_eff_ohm = [format %.6g $power]"
}

if {[info script] eq $argv0} {
    if {[catch {wires::main $argv} message]} {
        puts stderr "wire_resistance: $message"
        exit 1
    }
}
