#!/usr/bin/env tclsh
# Output noise power by wire net and by device: tclsh bench/noise_split.tcl RAW CELLS [PREFIX]

namespace eval noise_split {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # largest miss of the generators' sum against the output noise
    variable tolerance 0.01

    # nets and devices below this share go into one line
    variable fold 0.001
}

source [file join $noise_split::root bench wire_resistance.tcl]

# Plots of an ascii raw file, each a dict: name, variables, points, power.
# power holds each vector integrated over frequency (trapezoid of its square) in a spectrum,
# its square in the integrated plot, and nothing in any other plot.
proc noise_split::load_raw {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set stream [open $path]
    set plots {}
    try {
        set line [next_line $stream]
        while {$line ne ""} {
            lappend plots [load_plot $stream $path $line]
            set line [next_line $stream]
        }
    } finally {
        close $stream
    }
    if {[llength $plots] == 0} {
        error "$path is empty"
    }
    return $plots
}

# next line with text, or empty at the end of the file
proc noise_split::next_line {stream} {
    while {[gets $stream line] >= 0} {
        if {[string trim $line] ne ""} {
            return $line
        }
    }
    return ""
}

proc noise_split::load_plot {stream path line} {
    variable number
    if {![string match "Title:*" $line]} {
        error "$path: '[string range $line 0 60]' where a plot's Title line belongs (an ascii raw file is needed)"
    }
    set header [dict create]
    while {1} {
        set line [next_line $stream]
        if {$line eq ""} {
            error "$path: header ends early"
        }
        if {$line eq "Variables:"} break
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "$path: cannot read header line '$line'"
        }
        dict set header $key $value
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: no '$key' in a plot's header"
        }
    }
    set name [dict get $header Plotname]
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 1} {
        error "$path: plot '$name' has $count variables and $points points"
    }
    if {[lsearch -exact [dict get $header Flags] real] < 0} {
        error "$path: plot '$name' is [dict get $header Flags], not real"
    }

    set variables {}
    for {set index 0} {$index < $count} {incr index} {
        set line [next_line $stream]
        if {![regexp {^\s*(\d+)\s+(\S+)} $line -> position variable] || $position != $index} {
            error "$path: plot '$name': variable line '$line' where number $index belongs"
        }
        regexp {^[vi]\((.*)\)$} $variable -> variable
        lappend variables $variable
    }
    set line [next_line $stream]
    if {$line ne "Values:"} {
        error "$path: plot '$name': '$line' where Values: belongs (binary raw files are not read)"
    }

    # kind of plot
    if {[string match "Noise Spectral Density*" $name]} {
        set kind spectrum
        if {[lindex $variables 0] ne "frequency" || $points < 2} {
            error "$path: noise spectrum without a frequency scale of two points or more"
        }
    } elseif {[string match "Integrated Noise*" $name]} {
        set kind integrated
        if {$points != 1} {
            error "$path: integrated noise with $points points"
        }
    } else {
        set kind other
    }

    set power [lrepeat $count 0.0]
    set previous {}
    set first {}
    for {set point 0} {$point < $points} {incr point} {
        set values {}
        set line [next_line $stream]
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> position value] || $position != $point} {
            error "$path: plot '$name': '$line' where point $point begins"
        }
        lappend values $value
        for {set index 1} {$index < $count} {incr index} {
            set line [next_line $stream]
            if {![regexp {^\s+(\S+)\s*$} $line -> value]} {
                error "$path: plot '$name', point $point: '$line' where value $index belongs"
            }
            lappend values $value
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "$path: plot '$name', point $point: '$value' is not a number"
            }
        }
        switch -- $kind {
            spectrum {
                if {$point > 0} {
                    set step [expr {[lindex $values 0] - [lindex $previous 0]}]
                    if {$step <= 0} {
                        error "$path: frequency does not rise at point $point"
                    }
                    set sums {}
                    foreach sum $power low $previous high $values {
                        lappend sums [expr {$sum + 0.5 * $step * ($low * $low + $high * $high)}]
                    }
                    set power $sums
                }
                if {$point == 0} {
                    set first [lindex $values 0]
                }
                set previous $values
            }
            integrated {
                set power {}
                foreach value $values {
                    lappend power [expr {$value * $value}]
                }
            }
        }
    }
    set plot [dict create name $name kind $kind variables $variables points $points power $power]
    if {$kind eq "spectrum"} {
        dict set plot range [list $first [lindex $previous 0]]
    }
    return $plot
}

# The spectrum if the file holds one, else the integrated plot
proc noise_split::noise_plot {plots path} {
    foreach kind {spectrum integrated} {
        set found {}
        foreach plot $plots {
            if {[dict get $plot kind] eq $kind} {
                lappend found $plot
            }
        }
        if {[llength $found] > 1} {
            error "$path holds [llength $found] noise plots of one kind"
        }
        if {[llength $found] == 1} {
            return [lindex $found 0]
        }
    }
    error "$path holds no noise plot (plots: [join [lmap plot $plots {dict get $plot name}] {, }])"
}

# Output noise power of every generator's total, parts dropped, and of the whole output
proc noise_split::generators {plot} {
    variable tolerance
    if {[dict get $plot kind] eq "spectrum"} {
        set output onoise_spectrum
        set stem onoise
    } else {
        set output onoise_total
        set stem onoise_total
    }
    set power [dict create]
    set total {}
    foreach variable [dict get $plot variables] value [dict get $plot power] {
        if {$variable eq $output} {
            set total $value
        } elseif {[regexp "^${stem}\[._\](.+)\$" $variable -> generator]} {
            if {$generator eq "spectrum"} continue
            dict set power $generator $value
        }
    }
    if {$total eq ""} {
        error "no vector $output in plot '[dict get $plot name]'"
    }
    if {$total <= 0} {
        error "$output integrates to $total V^2"
    }
    if {[dict size $power] == 0} {
        error "no generator in plot '[dict get $plot name]'; the noise command needs its last argument 1"
    }

    # a part is its generator's name with .PART or _PART added
    set parts [dict create]
    set totals [dict create]
    dict for {generator value} $power {
        set owner [owner $power $generator]
        if {$owner eq ""} {
            dict set totals $generator $value
        } else {
            dict lappend parts $owner $value
        }
    }

    # parts must add up to their total
    dict for {generator values} $parts {
        set sum [tcl::mathop::+ {*}$values]
        set value [dict get $power $generator]
        if {abs($sum - $value) > $tolerance * $value + 1e-300} {
            error "parts of $generator add up to $sum V^2, its total is $value V^2"
        }
    }
    return [list $totals $total]
}

proc noise_split::owner {power generator} {
    foreach separator {_ .} {
        set cut [string last $separator $generator]
        if {$cut > 0 && [dict exists $power [string range $generator 0 $cut-1]]} {
            return [string range $generator 0 $cut-1]
        }
    }
    return ""
}

# Instance path and device letter of a generator (r.xdut.xch.xsl.xfe.rw12, rgate)
proc noise_split::path {generator} {
    if {[regexp {^([a-z])\.(.+)$} $generator -> letter path]} {
        return [list $letter $path]
    }
    return [list [string index $generator 0] $generator]
}

# The subcircuit whose elements carry every name found under the prefix
proc noise_split::block {cells names prefix} {
    set found {}
    dict for {cell elements} $cells {
        set complete 1
        foreach name $names {
            if {![dict exists $elements $name]} {
                set complete 0
                break
            }
        }
        if {$complete} {
            lappend found $cell
        }
    }
    if {[llength $found] == 0} {
        set absent {}
        foreach name $names {
            set anywhere 0
            dict for {cell elements} $cells {
                if {[dict exists $elements $name]} {
                    set anywhere 1
                    break
                }
            }
            if {!$anywhere} {
                lappend absent $name
            }
        }
        error "no subcircuit holds every element under $prefix (nowhere: [join [lrange $absent 0 9] {, }])"
    }
    if {[llength $found] > 1} {
        error "subcircuits [join $found {, }] each hold every element under $prefix"
    }
    return [lindex $found 0]
}

# Extracted devices are grouped by model and nets, drain and source in either order
proc noise_split::device_label {prefix element} {
    set nets [lmap node [dict get $element nodes] {netlist::net $node}]
    set model [dict get $element model]
    if {[llength $nets] == 4 && [string match *fet* $model]} {
        lassign $nets drain gate source body
        set diffusion [join [lsort -dictionary [list $drain $source]] ,]
        return "$prefix $model g=$gate sd=$diffusion b=$body"
    }
    return "$prefix $model [join $nets ,]"
}

proc noise_split::analyse {plot cells prefix} {
    variable tolerance
    set prefix [string tolower $prefix]
    lassign [generators $plot] totals output

    # names under the extracted block
    set wires [dict create]
    set devices [dict create]
    set names {}
    dict for {generator value} $totals {
        lassign [path $generator] letter path
        if {![string match $prefix.* $path]} {
            set components [split $path .]
            set device [expr {[llength $components] > 1 ? [join [lrange $components 0 end-1] .] : $path}]
            dict lappend devices [list $device 1] $value
            continue
        }
        set rest [string range $path [string length $prefix.] end]
        set first [lindex [split $rest .] 0]
        lappend names $first
        if {$letter eq "r" && $rest eq $first} {
            dict lappend wires $first $value
        } else {
            dict lappend devices [list $first 0] $value
        }
    }
    if {[llength $names] == 0} {
        error "no noise generator under $prefix"
    }
    set elements [dict get $cells [block $cells [lsort -unique $names] $prefix]]

    # wires by net
    set nets [dict create]
    set counts [dict create]
    dict for {name values} $wires {
        set element [dict get $elements $name]
        set found [lsort -unique [lmap node [dict get $element nodes] {netlist::net $node}]]
        if {[llength $found] != 1} {
            error "wire [dict get $element name] joins nets [join $found {, }]"
        }
        dict lappend nets [lindex $found 0] {*}$values
        dict incr counts [lindex $found 0]
    }

    # devices by instance, the block's by model and nets
    set groups [dict create]
    set sizes [dict create]
    dict for {key values} $devices {
        lassign $key device outside
        if {$outside} {
            set label $device
        } else {
            set label [device_label $prefix [dict get $elements $device]]
        }
        dict lappend groups $label {*}$values
        dict incr sizes $label
    }

    set wire_power [sum_all $nets]
    set device_power [sum_all $groups]
    set sum [expr {$wire_power + $device_power}]
    if {abs($sum - $output) > $tolerance * $output} {
        error [format "generators add up to %.3f%% of the output noise power (%.4e of %.4e V^2): some are missed or counted twice" \
            [expr {100.0 * $sum / $output}] $sum $output]
    }
    return [dict create output $output wires $wire_power devices $device_power \
        nets [sums $nets] wire_counts $counts groups [sums $groups] group_counts $sizes]
}

proc noise_split::sums {groups} {
    set result [dict create]
    dict for {key values} $groups {
        dict set result $key [tcl::mathop::+ 0.0 {*}$values]
    }
    return $result
}

proc noise_split::sum_all {groups} {
    set total 0.0
    dict for {key values} $groups {
        set total [expr {$total + [tcl::mathop::+ 0.0 {*}$values]}]
    }
    return $total
}

# Markdown rows, largest first, small ones folded
proc noise_split::rows {powers counts output singular plural} {
    variable fold
    set lines {}
    set small 0
    set small_power 0.0
    set small_count 0
    foreach {key value} [lsort -stride 2 -index 1 -real -decreasing $powers] {
        if {$value < $fold * $output} {
            incr small
            set small_power [expr {$small_power + $value}]
            incr small_count [dict get $counts $key]
            continue
        }
        lappend lines [format "| %s | %d | %.4e | %.2f |" $key [dict get $counts $key] $value [expr {100.0 * $value / $output}]]
    }
    if {$small > 0} {
        set what [expr {$small == 1 ? $singular : $plural}]
        lappend lines [format "| %d %s under %.1f%% | %d | %.4e | %.2f |" $small $what [expr {100.0 * $fold}] \
            $small_count $small_power [expr {100.0 * $small_power / $output}]]
    }
    return $lines
}

proc noise_split::report {result plot raw} {
    set output [dict get $result output]
    if {[dict get $plot kind] eq "spectrum"} {
        lassign [dict get $plot range] low high
        set source [format "trapezoid of the squared densities at %d frequencies from %g to %g Hz in %s" \
            [dict get $plot points] $low $high $raw]
        set name onoise_spectrum
    } else {
        set source "integrated noise plot of $raw"
        set name onoise_total
    }
    set lines [list "Output noise power from the $source." ""]
    lappend lines "| part | power (V^2) | share (%) |" "|---|---:|---:|"
    foreach {label value} [list wires [dict get $result wires] devices [dict get $result devices] \
            "wires and devices" [expr {[dict get $result wires] + [dict get $result devices]}] $name $output] {
        lappend lines [format "| %s | %.4e | %.2f |" $label $value [expr {100.0 * $value / $output}]]
    }
    lappend lines "" "| net | wires | power (V^2) | share (%) |" "|---|---:|---:|---:|"
    lappend lines {*}[rows [dict get $result nets] [dict get $result wire_counts] $output net nets]
    lappend lines "" "| device | instances | power (V^2) | share (%) |" "|---|---:|---:|---:|"
    lappend lines {*}[rows [dict get $result groups] [dict get $result group_counts] $output device devices]
    return [join $lines "\n"]
}

proc noise_split::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh bench/noise_split.tcl RAW CELLS \[PREFIX\]"
    }
    lassign $arguments raw path prefix
    if {$prefix eq ""} {
        set prefix xdut.xch.xsl.xfe
    }
    set plot [noise_plot [load_raw $raw] $raw]
    set cells [netlist::load $path]
    puts [report [analyse $plot $cells $prefix] $plot $raw]
}

if {[info script] eq $argv0} {
    if {[catch {noise_split::main $argv} message]} {
        puts stderr "noise_split: $message"
        exit 1
    }
}
