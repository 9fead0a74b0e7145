#!/usr/bin/env tclsh
# TERSA pulse and noise figures with the front end's wire resistance against capacitance only
package require json
package require csv

namespace eval agreement {
    variable figures {pulse.gain_mv_fc pulse.tpeak_ns noise.enc_e noise.transfer_shape}
    variable corners {tt ff_hot}
    variable limit_pct 2.0
    variable pending_key frontend_rc_agreement
}

# A report that can't be used is refused with status 2, so that a refusal is not taken for a miss
# (status 1).
proc agreement::refuse {text} {
    puts stderr "agreement: $text"
    exit 2
}

proc agreement::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc agreement::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc agreement::field {data path keys} {
    set value $data
    foreach key $keys {
        if {[catch {dict exists $value $key} present] || !$present} {
            refuse "$path has no [join $keys .]: not a signoff report"
        }
        set value [dict get $value $key]
    }
    return $value
}

# Keys that stand in the pending list, one row a line: key, then its reason.
proc agreement::pending_keys {path} {
    set keys {}
    foreach line [split [slurp $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    return $keys
}

# Every value that the run judged, as {where value} pairs.
proc agreement::judged {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [slurp $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        refuse "$path does not begin with row,where,value,unit,netlist"
    }
    set pairs {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split [string trimright $line "\r"]]
        if {[llength $fields] != 5} {
            refuse "$path: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![number $value]} {
            refuse "$path: row $row at $where reads '$value', not a number"
        }
        lappend pairs [list $where $value]
    }
    return $pairs
}

# The one value that a bench's deck and post printed under a name at a corner.
proc agreement::printed {folder bench corner name} {
    set run [file join $folder spec $bench $corner]
    if {![file isdirectory $run]} {
        refuse "no run of $bench at $corner in [file join $folder spec]"
    }
    set found {}
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {![file readable $path]} continue
        foreach {- value} [regexp -all -inline -line "^\\s*$name = (\\S+)\\s*\$" [slurp $path]] {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        refuse "$run prints $name [llength $found] times, not once"
    }
    set value [lindex $found 0]
    if {![number $value]} {
        refuse "$run: $name reads '$value', not a number"
    }
    return $value
}

# Figures of one sign-off run at the corners, as a dict: corner -> figure -> value. The values
# are read from the benches' logs, and each must also stand in spec/values.csv at its corner:
# signoff leaves the logs of a voided run in place but judges nothing from it.
proc agreement::report {path newer} {
    variable figures
    variable corners
    set text [slurp $path]
    foreach file $newer {
        if {![file exists $file]} {
            refuse "no file $file to date $path by"
        }
        if {[file mtime $path] <= [file mtime $file]} {
            refuse "$path is not newer than $file, so it is stale"
        }
    }
    if {[catch {json::json2dict $text} data]} {
        refuse "$path is not JSON: $data"
    }
    set name [field $data $path name]
    field $data $path verdict
    field $data $path {checks spec status}

    set folder [file dirname $path]
    set judged [judged $folder]
    set values [dict create]
    foreach corner $corners {
        foreach figure $figures {
            lassign [split $figure .] bench quantity
            set value [printed $folder $bench $corner $quantity]
            set listed 0
            foreach pair $judged {
                lassign $pair where number
                if {$where eq $corner && abs($number - $value) <= 1e-9 * abs($value)} {
                    set listed 1
                    break
                }
            }
            if {!$listed} {
                refuse "$path: $figure = $value at $corner is not among the values that the run judged"
            }
            dict set values $corner $figure $value
        }
    }
    return [list $name $values]
}

proc agreement::main {arguments} {
    variable figures
    variable corners
    variable limit_pct
    variable pending_key
    if {[llength $arguments] < 4} {
        refuse "usage: agreement.tcl C_REPORT RC_REPORT PENDING NEWER_THAN..."
    }
    set newer [lassign $arguments c_path rc_path pending_path]
    set listed [expr {$pending_key in [pending_keys $pending_path]}]
    lassign [report $c_path $newer] c_name c_values
    lassign [report $rc_path $newer] rc_name rc_values
    if {[file normalize $c_path] eq [file normalize $rc_path] || $c_name eq $rc_name} {
        refuse "both reports are of the run $c_name"
    }

    # table
    puts [format "%-22s %-7s %14s %14s %9s" figure corner "C ($c_name)" "RC ($rc_name)" "RC - C"]
    set misses {}
    foreach figure $figures {
        foreach corner $corners {
            set c [dict get $c_values $corner $figure]
            set rc [dict get $rc_values $corner $figure]
            if {$c == 0} {
                refuse "$figure at $corner is zero in $c_path, so no difference in percent"
            }
            set difference [expr {100.0 * ($rc - $c) / abs($c)}]
            puts [format "%-22s %-7s %14.4g %14.4g %+8.2f%%" $figure $corner $c $rc $difference]
            if {abs($difference) > $limit_pct} {
                lappend misses [format "%s at %s: %+.2f%%" $figure $corner $difference]
            }
        }
    }

    set count [expr {[llength $figures] * [llength $corners]}]
    if {[llength $misses] == 0} {
        puts "agreement: all $count figures within [format %g $limit_pct]%"
        if {$listed} {
            puts "note: $pending_path still lists $pending_key, which no figure needs now"
        }
        return 0
    }
    set summary "[llength $misses] of $count figures differ by more than [format %g $limit_pct]%"
    if {$listed} {
        foreach miss $misses {
            puts "listed miss: $miss"
        }
        puts "agreement: $summary, listed as $pending_key in $pending_path"
        return 0
    }
    foreach miss $misses {
        puts "miss: $miss"
    }
    puts stderr "agreement: $summary"
    return 1
}

if {[info script] eq $argv0} {
    exit [agreement::main $argv]
}
