# Tests of the script that writes the run's tables into the README and the datasheet: tclsh tests/results.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tersa_results_[pid]]
file delete -force $work
file mkdir $work
source $root/doc/results.tcl

proc spill {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

set corners {
    {name tt process tt vdd 1.80 temp 27}
    {name ss_hot process ss vdd 1.71 temp 85 res high cap high}
    {name ff_cold process ff vdd 1.89 temp -20 res low cap low}
}

# Limit 8 mV. tt leaves 2 mV at 0.25 mV/nA, 8 nA. ss_hot leaves 4 mV at 0.5 mV/nA, 8 nA at 85 C,
# 8 nA / 2^(58/7) = 25.6 pA at 27 C. ff_cold leaves 1 mV at 0.5 mV/nA, 2 nA at -20 C, 210 nA at 27 C.
set offsets {
    offset {{{tt sample 1} 6.0} {{tt sample 2} 2.0} {{ss_hot sample 1} 1.0} {{ss_hot sample 2} 4.0}}
    offset_ss_cold_hv_high {{{ff_cold sample 1} 7.0}}
}
set shifts {leakage_shift {{tt 0.25} {ss_hot 0.5} {ff_cold 0.5}}}
set leaky [dict merge $offsets $shifts]

proc values_csv {lines} {
    return "row,where,value,unit,netlist\n[join $lines \n]\n"
}

# values.csv

test values-read {rows, corners with their settings, and a quoted field} -body {
    set path [spill $work/read.csv [values_csv {
        {enc,tt,1706.0,e,schematic}
        {phase_margin,tt cdet=15p,55.17,deg,schematic}
        {"offset","ss_cold sample 2",6.161,mV,"schematic, configured"}
    }]]
    set values [results::read_values $path]
    list [dict get $values enc] [dict get $values phase_margin] [dict get $values offset]
} -result {{{tt 1706.0}} {{{tt cdet=15p} 55.17}} {{{ss_cold sample 2} 6.161}}}

test values-missing {a run without values.csv fails} -body {
    results::read_values $work/none.csv
} -returnCodes error -match glob -result {no */none.csv (run make first)}

test values-garbled {a value that is no number fails} -body {
    results::read_values [spill $work/garbled.csv [values_csv {{enc,tt,17o6,e,schematic}}]]
} -returnCodes error -result "$work/garbled.csv: row enc at tt: '17o6' is not a number"

test values-nan {a value of nan fails} -body {
    results::read_values [spill $work/nan.csv [values_csv {{enc,tt,nan,e,schematic}}]]
} -returnCodes error -match glob -result {*'nan' is not a number}

test values-short {a line with a field missing fails} -body {
    results::read_values [spill $work/short.csv [values_csv {{enc,tt,1706.0,e}}]]
} -returnCodes error -match glob -result {*has 4 fields, not 5}

test values-header {a file of another layout fails} -body {
    results::read_values [spill $work/header.csv "row,value\nenc,1706\n"]
} -returnCodes error -match glob -result {*does not begin with row,where,value,unit,netlist}

test values-empty {a header alone fails} -body {
    results::read_values [spill $work/empty.csv [values_csv {}]]
} -returnCodes error -match glob -result {*holds no values}

# detector leakage

proc leakage_by_corner {values corners} {
    set found {}
    foreach record [results::leakage $values $corners 8] {
        lappend found [dict get $record corner] [dict get $record worst] \
            [format %.4g [expr {[dict get $record allowed] * 1e9}]] [format %.4g [expr {[dict get $record stated] * 1e9}]]
    }
    return $found
}

test leakage-known {worst offset, allowed leakage at the corner and at 27 C} -body {
    leakage_by_corner $leaky $corners
} -result {tt 6.0 8 8 ss_hot 4.0 8 0.02564 ff_cold 7.0 2 210}

test leakage-sample-order {the worst offset whatever the order of the seeds} -body {
    set reversed $leaky
    dict set reversed offset [lreverse [dict get $leaky offset]]
    leakage_by_corner $reversed $corners
} -result {tt 6.0 8 8 ss_hot 4.0 8 0.02564 ff_cold 7.0 2 210}

test leakage-least {the tightest corner at 27 C and at its own temperature, in both orders} -body {
    set found {}
    foreach order [list $corners [lreverse $corners]] {
        set records [results::leakage $leaky $order 8]
        lappend found [dict get [results::least $records stated] corner] [dict get [results::least $records allowed] corner]
    }
    set found
} -result {ss_hot ff_cold ss_hot ff_cold}

test leakage-no-margin {an offset past the limit leaves no leakage} -body {
    set values [dict create offset {{tt 9.0}} leakage_shift {{tt 0.25}}]
    dict get [lindex [results::leakage $values [lrange $corners 0 0] 8] 0] allowed
} -result 0.0

test leakage-no-offset {a corner with a shift and no held offset fails} -body {
    results::leakage [dict create leakage_shift {{tt 0.25}}] $corners 8
} -returnCodes error -result {no held offset at tt, where the leakage row has a value}

test leakage-sign {a shift of the wrong sign fails} -body {
    results::leakage [dict create offset {{tt 1.0}} leakage_shift {{tt -0.25}}] $corners 8
} -returnCodes error -match glob -result {*not positive}

test leakage-missing {a run without the leakage row fails} -body {
    results::leakage [dict create offset {{tt 1.0}}] $corners 8
} -returnCodes error -result {the run holds no value of row leakage_shift}

# the whole script on a small project

proc project {folder lines} {
    global corners
    set limits ""
    foreach corner $corners {
        append limits "\[\[corner\]\]\n"
        dict for {key value} $corner {
            append limits "$key = [expr {[string is double $value] ? $value : "\"$value\""}]\n"
        }
        append limits "\n"
    }
    append limits "\[\[spec\]\]\nname = \"offset\"\nfigure = \"offset.offset_mv\"\nmax = 8\nunit = \"mV\"\n"
    spill $folder/signoff/tersa.limits.toml $limits
    spill $folder/signoff/tersa.toml "include = \"signoff/tersa.limits.toml\"\n"
    set run $folder/build/signoff/tersa
    spill $run/spec/values.csv [values_csv $lines]
    spill $run/spec/table.md "| Row | Limit |\n|---|---|\n| Supply power, idle | at most 14 |\n"
    spill $run/report.json "{\"verdict\": \"OPEN\"}\n"
    spill $run/netlists/tersa_frontend.spice "* extracted\n"
    foreach corner $corners {
        spill $run/spec/pulse/[dict get $corner name]/run.log "in_dc_v = 6.7e-01\nout_cm_v = 1.28e+00\n"
        spill $run/spec/pulse/[dict get $corner name]/post.log "power_mw = 9.1\n"
    }
    foreach name {results characteristics leakage model} {
        append markers "<!-- $name: written by doc/results.tcl from the last signoff run -->\nold\n<!-- end of $name -->\n"
    }
    spill $folder/README.md "# TERSA\n\n$markers"
    spill $folder/doc/datasheet.md "# datasheet\n\n$markers"
    return $folder
}

proc run_script {folder} {
    global root
    set status 0
    if {[catch {exec sh -c "cd '$folder' && exec tclsh '$root/doc/results.tcl'" 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

set rows {}
foreach row {function gain peaking tail gain_untrimmed peaking_untrimmed enc phase_margin offset_untrimmed
        linearity startup model_gain model_peaking model_peak model_peak_untrimmed} {
    foreach corner {tt ss_hot ff_cold} {
        lappend rows "$row,$corner,1.5,,schematic"
    }
}
foreach {row pairs} $leaky {
    foreach pair $pairs {
        lappend rows "$row,[lindex $pair 0],[lindex $pair 1],mV,schematic"
    }
}

test script-leakage {the datasheet states the leakage from the run} -body {
    set folder [project $work/whole $rows]
    set result [run_script $folder]
    set text [slurp $folder/doc/datasheet.md]
    list $result [regexp {leaks\s+at\s+most\s+25.6\s+pA\s+at\s+27\s+C} $text] \
        [regexp {sign-off's\s+1\s+seed\s+at\s+its\s+three\s+corners.*no\s+bound\s+for\s+a\s+die} $text] \
        [regexp {tightest\s+corner\s+is\s+ss_hot} $text] [regexp {least\s+leakage\s+is\s+2\s+nA,\s+at\s+ff_cold} $text] \
        [regexp {\| ss_hot \| slow \| 1.71 \| 85 \| high \|} $text] \
        [regexp {\| DC level of IN \| 0.67 \| 0.67 \| V \| extracted front end \|} $text] \
        [regexp {Supply power, idle} [slurp $folder/README.md]]
} -result {{0 {}} 1 1 1 1 1 1 1}

test script-garbled {a garbled values file fails and writes nothing} -body {
    set folder [project $work/garbled [lreplace $rows 0 0 "function,tt,x1.5,mV,schematic"]]
    list [run_script $folder] [regexp {\nold\n} [slurp $folder/doc/datasheet.md]] [regexp {\nold\n} [slurp $folder/README.md]]
} -result {{1 {results.tcl: build/signoff/tersa/spec/values.csv: row function at tt: 'x1.5' is not a number}} 1 1}

test script-missing {a run without values.csv fails} -body {
    set folder [project $work/missing $rows]
    file delete $folder/build/signoff/tersa/spec/values.csv
    run_script $folder
} -result {1 {results.tcl: no build/signoff/tersa/spec/values.csv (run make first)}}

test script-row-missing {a row that the tables need and the run lacks fails} -body {
    run_script [project $work/norow [lsearch -all -inline -not -glob $rows enc,*]]
} -result {1 {results.tcl: the run holds no value of row enc}}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
