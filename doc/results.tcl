#!/usr/bin/env tclsh
# Tables of the last sign-off run, written into README.md and doc/datasheet.md between their markers

namespace eval results {
    variable run build/signoff/tersa
    variable readme README.md
    variable datasheet doc/datasheet.md
    variable configs {signoff/tersa.limits.toml signoff/tersa.toml}

    # a strip's leakage doubles every 7 K; the trim and the leakage's stated value are at 27 C
    variable doubling_k 7.0
    variable stated_c 27.0

    variable processes {tt typical ss slow ff fast sf "slow NMOS, fast PMOS" fs "fast NMOS, slow PMOS"}

    # the held offset at every corner, the locked corners' row and the added corner's
    variable offset_rows {offset offset_ss_cold_hv_high}
    variable leakage_row leakage_shift

    # characteristic, rows, unit; a row of the channel is simulated with the front end as configured
    variable characteristics {
        {"differential peak" {function} mV}
        {"charge gain" {gain} mV/fC}
        {"peak time from charge arrival" {peaking} ns}
        {"largest deviation from baseline from 60 ns after arrival" {tail} "% of the peak"}
        {"charge gain at bin 2" {gain_untrimmed} mV/fC}
        {"peak time at bin 2" {peaking_untrimmed} ns}
        {"DC level of IN" {pulse.in_dc_v} V}
        {"output common mode" {pulse.out_cm_v} V}
        {"supply power, idle" {pulse.power_mw} mW}
        {"equivalent noise charge at 20 pF, from .noise" {enc} "e rms"}
        {"preamp loop phase margin, detector 15 to 25 pF" {phase_margin} deg}
        {"output DC offset, trim set at 27 C and 1.8 V and held, 20 mismatch seeds" {offset offset_ss_cold_hv_high} mV}
        {"output DC offset at bin 2 and offset code 8, 20 mismatch seeds" {offset_untrimmed} mV}
        {"output DC shift per nA of detector leakage at the corner's temperature" {leakage_shift} mV/nA}
        {"gain error at 16 fC against 2 fC" {linearity} %}
        {"time from a 1 us supply ramp until the supply current exceeds 2 mA" {startup} us}
    }
}

proc results::fail {text} {
    return -code error -errorcode {RESULTS} $text
}

proc results::slurp {path} {
    if {![file readable $path]} {
        fail "no $path (run make first)"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc results::spill {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc results::number {text} {
    return [expr {[string is double -strict $text] && $text == $text}]
}

proc results::figure {value} {
    return [format %.4g $value]
}

proc results::span {values} {
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$least == $greatest} {
        return [figure $least]
    }
    return "[figure $least] to [figure $greatest]"
}

proc results::wrap {text {width 100}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines "\n"]
}

# a small count in words
proc results::count {number} {
    set words {none one two three four five six seven eight nine ten eleven twelve}
    if {$number < [llength $words]} {
        return [lindex $words $number]
    }
    return $number
}

# A current in amperes, in the unit that keeps it between 1 and 1000.
proc results::current {amperes} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
        if {abs($amperes) >= $scale} {
            return "[format %.3g [expr {$amperes / $scale}]] $unit"
        }
    }
    return "[format %.3g [expr {$amperes / 1e-15}]] fA"
}

# values.csv

# Fields of one CSV line; a quoted field may hold commas and doubled quotes.
proc results::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        fail "an unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Every value of the run as a dict: row -> list of {where value}.
proc results::read_values {path} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line "\r"]
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            fail "$path: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {$row eq "" || $where eq ""} {
            fail "$path: '$line' names no row or no corner"
        }
        if {![number $value]} {
            fail "$path: row $row at $where: '$value' is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    if {[dict size $values] == 0} {
        fail "$path holds no values"
    }
    return $values
}

proc results::corner_of {where} {
    return [lindex [split $where " "] 0]
}

proc results::values_of {values rows {corner ""}} {
    set found {}
    foreach row $rows {
        if {![dict exists $values $row]} continue
        foreach pair [dict get $values $row] {
            lassign $pair where value
            if {$corner eq "" || [corner_of $where] eq $corner} {
                lappend found $value
            }
        }
    }
    return $found
}

# name = number lines printed by one run of a bench, from its deck and its measurement
proc results::printed {folder} {
    set figures [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        foreach line [split [slurp $path] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [number $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# configuration

# The [[NAME]] tables of the configuration files as dicts, in order; a string loses its quotes.
proc results::toml_tables {paths kind} {
    set tables {}
    foreach path $paths {
        set table {}
        set inside 0
        foreach line [split [slurp $path] "\n"] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    lappend tables $table
                }
                set inside [expr {$line eq "\[\[$kind\]\]"}]
                set table {}
            } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set table $key [string trim [string trim $value] "\""]
            }
        }
        if {$inside} {
            lappend tables $table
        }
    }
    return $tables
}

proc results::corners {paths} {
    set corners {}
    foreach table [toml_tables $paths corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                fail "a corner of [join $paths { and }] has no $key"
            }
        }
        if {![number [dict get $table temp]] || ![number [dict get $table vdd]]} {
            fail "corner [dict get $table name]: temp and vdd must be numbers"
        }
        lappend corners $table
    }
    if {[llength $corners] == 0} {
        fail "[join $paths { and }] name no corner"
    }
    return $corners
}

proc results::bound {paths row key} {
    foreach table [toml_tables $paths spec] {
        if {[dict exists $table name] && [dict get $table name] eq $row && [dict exists $table $key]} {
            return [dict get $table $key]
        }
    }
    fail "no $key for row $row in [join $paths { and }]"
}

# detector leakage

# One record a corner of the leakage row: the worst held offset there, the shift per nA, and the
# leakage that keeps the offset limit, at the corner's temperature and stated at 27 C (in A).
proc results::leakage {values corners limit} {
    variable offset_rows
    variable leakage_row
    variable doubling_k
    variable stated_c
    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        set shifts [values_of $values $leakage_row $name]
        if {[llength $shifts] == 0} continue
        set offsets [values_of $values $offset_rows $name]
        if {[llength $offsets] == 0} {
            fail "no held offset at $name, where the leakage row has a value"
        }
        set shift [tcl::mathfunc::max {*}$shifts]
        if {$shift <= 0} {
            fail "the leakage shift at $name is [figure $shift] mV/nA, not positive"
        }
        set worst [tcl::mathfunc::max {*}$offsets]
        set allowed [expr {max($limit - $worst, 0.0) / $shift * 1e-9}]
        set growth [expr {pow(2.0, ([dict get $corner temp] - $stated_c) / $doubling_k)}]
        lappend records [dict create corner $name temp [dict get $corner temp] worst $worst shift $shift \
            allowed $allowed stated [expr {$allowed / $growth}] seeds [llength $offsets]]
    }
    if {[llength $records] == 0} {
        fail "the run holds no value of row $leakage_row"
    }
    return $records
}

# the record whose key is least
proc results::least {records key} {
    set best [lindex $records 0]
    foreach record $records {
        if {[dict get $record $key] < [dict get $best $key]} {
            set best $record
        }
    }
    return $best
}

# text

proc results::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

proc results::corner_table {corners} {
    variable processes
    set rows {}
    foreach corner $corners {
        set process [dict get $corner process]
        if {![dict exists $processes $process]} {
            fail "corner [dict get $corner name]: unknown process $process"
        }
        set passives typical
        if {[dict exists $corner res]} {
            set passives [dict get $corner res]
        }
        lappend rows [list [dict get $corner name] [dict get $processes $process] \
            [format %.2f [dict get $corner vdd]] [figure [dict get $corner temp]] $passives]
    }
    return [table {corner transistors "VDD (V)" "temperature (C)" "resistors and capacitors"} $rows]
}

proc results::characteristics_table {values pulse source} {
    variable characteristics
    set rows {}
    foreach line $characteristics {
        lassign $line label names unit
        if {[string match pulse.* $names]} {
            set name [string range $names 6 end]
            set typical {}
            set all {}
            dict for {corner figures} $pulse {
                if {![dict exists $figures $name]} {
                    fail "the pulse run at $corner printed no $name"
                }
                lappend all [dict get $figures $name]
                if {$corner eq "tt"} {
                    lappend typical [dict get $figures $name]
                }
            }
        } else {
            set typical [values_of $values $names tt]
            set all [values_of $values $names]
            if {[llength $all] == 0} {
                fail "the run holds no value of row [join $names { or }]"
            }
        }
        set at_tt [expr {[llength $typical] ? [span $typical] : ""}]
        lappend rows [list $label $at_tt [span $all] $unit $source]
    }
    return [table {characteristic tt "over the corners" unit source} $rows]
}

proc results::leakage_text {records limit netlist} {
    set rows {}
    foreach record $records {
        lappend rows [list [dict get $record corner] [figure [dict get $record temp]] \
            [figure [dict get $record worst]] [figure [dict get $record shift]] \
            [current [dict get $record allowed]] [current [dict get $record stated]]]
    }
    set text [table {corner "temperature (C)" "worst held offset (mV)" "shift (mV/nA)" \
        "leakage at the corner" "the same leakage at 27 C"} $rows]
    set binding [least $records stated]
    set local [least $records allowed]
    set seeds [tcl::mathfunc::min {*}[lmap record $records {dict get $record seeds}]]
    set noun [expr {$seeds == 1 ? "seed" : "seeds"}]
    set words "For the sign-off's $seeds $noun at its [count [llength $records]] corners, with $netlist,\
        a detector that leaks at most [current [dict get $binding stated]] at 27 C keeps the offset within\
        [figure $limit] mV. Other dies have less room, so this is no bound for a die. The tightest corner is\
        [dict get $binding corner], where that leakage has grown to [current [dict get $binding allowed]]\
        at [figure [dict get $binding temp]] C."
    if {[dict get $local corner] ne [dict get $binding corner]} {
        append words " Counted at each corner's own temperature, the least leakage is\
            [current [dict get $local allowed]], at [dict get $local corner]."
    }
    return "$text\n\n[wrap $words]"
}

proc results::model_table {values corners} {
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set row [list $name]
        foreach names {model_gain gain model_peaking peaking model_peak model_peak_untrimmed} {
            set found [values_of $values $names $name]
            if {[llength $found] == 0} {
                fail "the run holds no value of row $names at $name"
            }
            lappend row [span $found]
        }
        lappend rows $row
    }
    return [table {corner "model gain (mV/fC)" "transistors (mV/fC)" "model peak time (ns)" \
        "transistors (ns)" "peak error (%)" "peak error at bin 2 (%)"} $rows]
}

# Replaces what stands between the markers of NAME in text.
proc results::splice {text name body path} {
    set begin "<!-- $name: written by doc/results.tcl from the last signoff run -->"
    set end "<!-- end of $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "$path has no $name markers"
    }
    return "[string range $text 0 [expr {$first - 1}]]$begin\n\n$body\n\n[string range $text $last end]"
}

# The front end runs from its extracted layout unless the run wrote only its schematic.
proc results::frontend_source {run} {
    set extracted [file exists [file join $run netlists tersa_frontend.spice]]
    set schematic [file exists [file join $run netlists tersa_frontend.schematic.spice]]
    if {$extracted == $schematic} {
        fail "$run/netlists names the front end's netlist [expr {$extracted ? {twice} : {not at all}}]"
    }
    return [expr {$extracted ? "extracted" : "schematic"}]
}

proc results::main {} {
    variable run
    variable readme
    variable datasheet
    variable configs
    variable offset_rows

    set table_path [file join $run spec table.md]
    set rows [string trim [slurp $table_path]]
    set report [slurp [file join $run report.json]]
    set values [read_values [file join $run spec values.csv]]
    set verdict [lindex [regexp -inline {"verdict"\s*:\s*"([^"]*)"} $report] 1]
    if {$verdict eq ""} {
        fail "$run/report.json names no verdict"
    }
    set when [clock format [file mtime $table_path] -format "%Y-%m-%d" -gmt 1]
    set corners [corners $configs]
    set frontend [frontend_source $run]
    set limit [bound $configs [lindex $offset_rows 0] max]

    # the pulse bench's own figures at each corner
    set pulse [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $run spec pulse $name]
        if {![file isdirectory $folder]} {
            fail "no pulse run at $name in $run/spec/pulse"
        }
        dict set pulse $name [printed $folder]
    }

    # README: the run's own table
    # The table words each status "on the schematic" even where the front end ran from its layout;
    # the run's notes name the other blocks as simulated with no layout extracted.
    if {$frontend eq "extracted"} {
        set rows [string map {" on the schematic" ", front end extracted"} $rows]
        set how "the front end from\nits extracted layout (capacitance only) and every other block from its schematic with\nestimated wire loads"
        set source "extracted front end"
        set netlist "the front end extracted with capacitance only"
    } else {
        set netlist "every block from its schematic"
        set how "every block from its\nschematic with estimated wire loads"
        set source schematic
    }
    set readme_text [splice [slurp $readme] results "From `signoff run signoff/tersa.toml` on $when (verdict $verdict), $how. Worst is the worst value over the corners, seeds and\ndetector loads of the row.\n\n$rows" $readme]

    # datasheet
    set text [slurp $datasheet]
    set run_words "`signoff run signoff/tersa.toml` of $when (verdict $verdict), with $how"
    set text [splice $text characteristics "These figures come from $run_words.\n\n[corner_table $corners]\n\n[characteristics_table $values $pulse $source]" $datasheet]
    set text [splice $text leakage "From $run_words.\n\n[leakage_text [leakage $values $corners $limit] $limit $netlist]" $datasheet]
    set text [splice $text model "From $run_words. The model's figures come from the model, with its\nparameters from block benches on transistors.\n\n[model_table $values $corners]" $datasheet]

    # nothing is written unless both files are complete
    spill $readme $readme_text
    spill $datasheet $text
}

if {[info script] eq $argv0} {
    if {[catch results::main problem options]} {
        if {[dict get $options -errorcode] ne "RESULTS"} {
            return -options $options $problem
        }
        puts stderr "results.tcl: $problem"
        exit 1
    }
}
