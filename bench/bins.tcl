#!/usr/bin/env tclsh
# TERSA bin bench: the pulse bench with res_high_po's sheet value set in its own header

namespace eval bins {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sheet_parameter sw_sky130_fd_pr__res_high_po_rs
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # readings beyond the outer edges, as shares of nominal
    variable span 0.15

    # largest miss of a reading against its target, as a share of nominal
    variable tolerance 0.0005

    variable columns {corner point sheet_ohm_sq trp_v trp_pct bin gain_mv_fc tpeak_ns
        gain_untrimmed_mv_fc tpeak_untrimmed_ns}

    # ngspice runs at once, each on one thread: the cores that signoff hands the bench
    # (OMP_NUM_THREADS, one for a command bench), else 4 outside it
    variable parallel 4
    if {[info exists ::env(OMP_NUM_THREADS)] && [string is integer -strict $::env(OMP_NUM_THREADS)]
            && $::env(OMP_NUM_THREADS) > 0} {
        set parallel $::env(OMP_NUM_THREADS)
    }
}

source [file join $bins::root bench measure.tcl]

proc bins::slurp {path} {
    if {[catch {open $path} stream]} {
        error "cannot read $path"
    }
    set text [read $stream]
    close $stream
    return $text
}

proc bins::spill {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc bins::require_numbers {args} {
    foreach value $args {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
}

# trim procedure

proc bins::python {lines args} {
    variable root
    set script [join [concat {"import sys" "sys.path.insert(0, sys.argv[1])" "import tersa_trim as trim"} $lines] "\n"]
    if {[catch {exec python3 -c $script [file join $root trim] {*}$args} output]} {
        error "the trim procedure failed: [lindex [split [string trim $output] "\n"] end]"
    }
    return $output
}

# Probe constants and bin edges, taken from the trim procedure so that the bench holds no copy.
proc bins::procedure {} {
    set values [python {"print(trim.NOMINAL_V, trim.PROBE_CURRENT_A, trim.PROBE_TEMPERATURE_C, *trim.BIN_EDGES)"}]
    require_numbers {*}$values
    return [dict create nominal [lindex $values 0] current [lindex $values 1] \
        temperature [lindex $values 2] edges [lrange $values 3 end]]
}

proc bins::procedure_bin {reading} {
    return [python {"print(trim.bin_from_reading(sys.argv[2]))"} $reading]
}

# points

# Target readings as shares of nominal, guard on each side of every edge and span beyond the
# outer ones, each with the bin it must land in.
proc bins::edge_points {edges guard span} {
    require_numbers {*}$edges $guard $span
    if {[llength $edges] < 1 || $guard <= 0} {
        error "edge points need edges and a guard above 0"
    }
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {$high - $low <= 2 * $guard} {
            error "edges $low and $high are not apart by more than twice the guard $guard"
        }
    }
    if {-$span >= [lindex $edges 0] - $guard || $span <= [lindex $edges end] + $guard} {
        error "a span of $span does not reach beyond the outer edges"
    }
    set points [list [list [expr {-$span}] 0]]
    set bin 0
    foreach edge $edges {
        lappend points [list [expr {$edge - $guard}] $bin]
        incr bin
        lappend points [list [expr {$edge + $guard}] $bin]
    }
    lappend points [list $span $bin]
    return $points
}

# Sheet value that gives a reading, from two probe runs {sheet reading sheet reading}. The test
# resistor's contacts and ends add a fixed part, so its resistance is affine in the sheet value.
proc bins::sheet_for {reading probes} {
    if {[llength $probes] != 4} {
        error "two probe runs, not '$probes'"
    }
    lassign $probes sheet1 reading1 sheet2 reading2
    require_numbers $reading $sheet1 $reading1 $sheet2 $reading2
    if {($sheet2 - $sheet1) * ($reading2 - $reading1) <= 0} {
        error "TRP reads $reading1 V at $sheet1 and $reading2 V at $sheet2 ohm/sq, not rising"
    }
    return [expr {$sheet1 + ($reading - $reading1) * ($sheet2 - $sheet1) / ($reading2 - $reading1)}]
}

# kit header

# The kit's sheet value of res_high_po in one parameter file, as {nominal step}, the step being
# its move for a corner factor of 1.
proc bins::kit_sheet {text} {
    variable sheet_parameter
    variable number
    set pattern "^\\.param\\s+$sheet_parameter\\s*=\\s*\\{($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\}"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 3} {
        error "[expr {[llength $found] / 3}] lines set $sheet_parameter, not one"
    }
    return [lrange $found 1 2]
}

proc bins::sheet_at {kit factor} {
    lassign $kit nominal step
    require_numbers $nominal $step $factor
    return [expr {$nominal + $factor * $step}]
}

# A kit parameter file with the sheet value of res_high_po fixed, its process statistics kept.
proc bins::with_sheet {text sheet} {
    variable sheet_parameter
    require_numbers $sheet
    set pattern "^(\\.param\\s+$sheet_parameter\\s*=\\s*)\\{\[^\}\]*\\}"
    set count [regsub -all -line $pattern $text "\\1{$sheet}" result]
    if {$count != 1} {
        error "$count lines set $sheet_parameter, not one"
    }
    return $result
}

# The resistor parameter file that a header includes.
proc bins::resistor_include {header} {
    set pattern {^\.include\s+"?(\S*/continuous/parameters_res_\w+\.spice)"?\s*$}
    set found [regexp -all -inline -line $pattern $header]
    if {[llength $found] != 2} {
        error "the header includes [expr {[llength $found] / 2}] resistor parameter files, not one"
    }
    return [lindex $found 1]
}

proc bins::swap_include {header from to} {
    set lines {}
    set count 0
    foreach line [split $header "\n"] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && $path eq $from} {
            set line ".include $to"
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "the header includes $from $count times, not once"
    }
    return [join $lines "\n"]
}

# decks and logs

# The pulse bench's deck for one point: a title of its own, the point's header and cells, the
# deck's includes made absolute, and the TRP reading printed after the probe step.
proc bins::point_deck {title deck bench header netlist} {
    set lines [split [string trimright $deck] "\n"]
    set result [list "* $title" ".include $header" ".include $netlist"]
    set probes 0
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            lappend result $line
            continue
        }
        lappend result ".include [file normalize [file join $bench $path]]"
        if {[file tail $path] eq "wafer_probe.inc"} {
            lappend result "print trp_v"
            incr probes
        }
    }
    if {$probes != 1} {
        error "the pulse deck includes wafer_probe.inc $probes times, not once"
    }
    return "[join $result "\n"]\n"
}

proc bins::probe_deck {header netlist current temperature} {
    return [join [list \
        "* TERSA bin bench: test resistor at the probe current and temperature" \
        ".include $header" \
        ".include $netlist" \
        "xtr trp 0 tersa_testres" \
        "itrp 0 trp $current" \
        ".control" \
        "option temp=$temperature" \
        "op" \
        "let trp_v = v(trp)" \
        "print trp_v" \
        ".endc" \
        ".end" ""] "\n"]
}

# Values printed in an ngspice log, one each. A log that reports trouble, a probe fault or no
# value is a failed run.
proc bins::log_values {text names} {
    variable number
    foreach line [split $text "\n"] {
        if {[regexp -nocase {error|no such|not found|singular|too small|abort|cannot|can't|probe fault} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = ($number)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the log prints [expr {[llength $found] / 2}] values of $name, not one"
        }
        dict set values $name [lindex $found 1]
    }
    return $values
}

# Runs each {folder deck} in its folder, at most $parallel at a time; any failure fails all.
proc bins::run_all {jobs} {
    variable parallel
    variable running
    variable failures
    set running 0
    set failures {}
    foreach job $jobs {
        while {$running >= $parallel} { vwait bins::running }
        lassign $job folder deck
        set pipe [open [list | sh -c "cd '$folder' && exec ngspice -b '$deck' > run.log 2>&1"] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list bins::finished $pipe $folder]
        incr running
    }
    while {$running > 0} { vwait bins::running }
    if {[llength $failures] > 0} {
        error "ngspice failed in [join $failures {, }]"
    }
}

proc bins::finished {pipe folder} {
    variable running
    variable failures
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failures $folder
    }
    incr running -1
}

# checks and table

# Problems of one point: a reading off its target, or a bin other than the expected one in the
# deck or in the trim procedure. A point with no target only checks the deck against the procedure.
proc bins::landing {target reading nominal expected deck_bin procedure_bin tolerance} {
    require_numbers $reading $nominal $deck_bin $procedure_bin $tolerance
    set problems {}
    set share [expr {$reading / $nominal - 1.0}]
    if {$target ne {}} {
        require_numbers $target $expected
        if {abs($share - $target) > $tolerance} {
            lappend problems [format "TRP reads %+.3f%% against %+.3f%%" [expr {100 * $share}] [expr {100 * $target}]]
        }
    } else {
        set expected $procedure_bin
    }
    if {$deck_bin != $expected} {
        lappend problems "the deck sets bin [format %g $deck_bin], not $expected"
    }
    if {$procedure_bin != $expected} {
        lappend problems "the trim procedure gives bin $procedure_bin, not $expected"
    }
    return $problems
}

proc bins::table {rows} {
    variable columns
    set text "[join $columns \t]\n"
    foreach row $rows {
        set fields {}
        foreach column $columns {
            if {![dict exists $row $column]} {
                error "a table row lacks $column"
            }
            set value [dict get $row $column]
            switch -- $column {
                corner - point { lappend fields $value }
                bin { lappend fields [format %d [expr {round($value)}]] }
                sheet_ohm_sq - trp_pct { lappend fields [format %.3f $value] }
                trp_v { lappend fields [format %.5f $value] }
                default { lappend fields [format %.2f $value] }
            }
        }
        append text "[join $fields \t]\n"
    }
    return $text
}

# bench

proc bins::parameter {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        return {}
    }
    require_numbers $::env($key)
    return $::env($key)
}

# A point's own folder and header, with the sheet value set in its copy of the kit's parameters.
proc bins::point_header {folder header kit sheet} {
    file mkdir $folder
    set parameters [file join $folder parameters_res.spice]
    spill $parameters [with_sheet [slurp $kit] $sheet]
    set path [file join $folder header.spice]
    spill $path [swap_include $header $kit $parameters]
    return $path
}

# One point's deck from the pulse bench; returns its folder.
proc bins::point_job {folder name sheet header kit netlist} {
    variable root
    set point [file join $folder $name]
    set bench [file join $root bench]
    set title [format "TERSA bin bench, point %s: the pulse deck at %.3f ohm/sq" $name $sheet]
    spill [file join $point bins.spice] [point_deck $title [slurp [file join $bench pulse.spice]] $bench \
        [point_header $point $header $kit $sheet] $netlist]
    return $point
}

# A point's reading, bin and pulse figures, once its deck has run.
proc bins::point_figures {point} {
    set values [log_values [slurp [file join $point run.log]] {trp_v trim_bin}]
    set figures [measure::pulse_run $point]
    return [dict merge $figures [dict create trp_v [dict get $values trp_v] bin [dict get $values trim_bin]]]
}

proc bins::probe_job {folder sheet header kit netlist procedure} {
    set point [file join $folder [format probe_%.3f $sheet]]
    set path [point_header $point $header $kit $sheet]
    spill [file join $point probe.spice] \
        [probe_deck $path $netlist [dict get $procedure current] [dict get $procedure temperature]]
    return $point
}

# The command bench's run folder, made if missing, once signoff has set what a command bench needs.
proc bins::run_folder {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder
    return $folder
}

proc bins::main {} {
    variable span
    variable tolerance
    set folder [run_folder]
    set header [slurp $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set kit [resistor_include $header]
    set low [kit_sheet [slurp [file join [file dirname $kit] parameters_res_low.spice]]]
    set high [kit_sheet [slurp [file join [file dirname $kit] parameters_res_high.spice]]]
    set procedure [procedure]
    set nominal [dict get $procedure nominal]

    # Rows choose the points by parameter: edge_guard_pct for readings on each side of every
    # bin edge, res_factor for the kit's low and high sheet values at that corner factor.
    set guard [parameter EDGE_GUARD_PCT]
    set factor [parameter RES_FACTOR]
    if {($guard eq {}) == ($factor eq {})} {
        error "set one of the parameters edge_guard_pct and res_factor"
    }
    set points {}
    if {$guard ne {}} {
        set sheets [list [sheet_at $low 1] [sheet_at $high 1]]
        set jobs {}
        foreach sheet $sheets {
            lappend jobs [list [probe_job $folder $sheet $header $kit $netlist $procedure] probe.spice]
        }
        run_all $jobs
        set probes {}
        foreach sheet $sheets job $jobs {
            lappend probes $sheet [dict get [log_values [slurp [file join [lindex $job 0] run.log]] trp_v] trp_v]
        }
        # edge_part k takes the points 2k - 1 and 2k of the sweep, so that signoff runs the sweep
        # as parts side by side; with no edge_part the whole sweep runs here
        set part [parameter EDGE_PART]
        set pairs [edge_points [dict get $procedure edges] [expr {$guard / 100.0}] $span]
        if {$part ne {}} {
            if {$part != round($part) || $part < 1 || 2 * $part > [llength $pairs]} {
                error "edge_part $part is not one of 1 to [expr {[llength $pairs] / 2}]"
            }
            set pairs [lrange $pairs [expr {2 * $part - 2}] [expr {2 * $part - 1}]]
        }
        foreach pair $pairs {
            lassign $pair share bin
            set reading [expr {$nominal * (1.0 + $share)}]
            lappend points [list [format trp%+.4g [expr {100 * $share}]] [sheet_for $reading $probes] $share $bin]
        }
    } else {
        lappend points [list res_low [sheet_at $low $factor] {} {}]
        lappend points [list res_high [sheet_at $high $factor] {} {}]
    }

    set jobs {}
    foreach point $points {
        lassign $point name sheet
        lappend jobs [list [point_job $folder $name $sheet $header $kit $netlist] bins.spice]
    }
    run_all $jobs

    set rows {}
    set problems {}
    foreach point $points job $jobs {
        lassign $point name sheet target expected
        set figures [point_figures [lindex $job 0]]
        set reading [dict get $figures trp_v]
        set share [expr {100.0 * ($reading / $nominal - 1.0)}]
        dict set figures trp_pct $share
        foreach problem [landing $target $reading $nominal $expected [dict get $figures bin] \
                [procedure_bin $reading] $tolerance] {
            lappend problems "$name: $problem"
        }
        measure::say sheet_ohm_sq $sheet 6
        measure::say trp_v $reading 5
        foreach figure {trp_pct bin gain_mv_fc tpeak_ns gain_untrimmed_mv_fc tpeak_untrimmed_ns} {
            measure::say $figure [dict get $figures $figure]
        }
        lappend rows [dict merge $figures [dict create corner $::env(SIGNOFF_CORNER) point $name sheet_ohm_sq $sheet]]
    }
    spill [file join $folder bins.tsv] [table $rows]
    if {[llength $problems] > 0} {
        error "points off their bins: [join $problems {; }]"
    }
}

if {[info script] eq $argv0} {
    if {[catch {bins::main} message]} {
        puts stderr "bins: $message"
        exit 1
    }
}
