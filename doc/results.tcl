#!/usr/bin/env tclsh
# Copies the results table of the last sign-off run into README.md, between its markers

set table build/signoff/tersa/spec/table.md
set report build/signoff/tersa/report.json
set readme README.md

foreach path [list $table $report $readme] {
    if {![file readable $path]} {
        puts stderr "results.tcl: no $path (run make first)"
        exit 1
    }
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# the verdict of the run that made the table
set verdict [lindex [regexp -inline {"verdict"\s*:\s*"([^"]*)"} [slurp $report]] 1]
if {$verdict eq ""} {
    puts stderr "results.tcl: $report names no verdict"
    exit 1
}
set when [clock format [file mtime $table] -format "%Y-%m-%d" -gmt 1]

set text [slurp $readme]
set begin "<!-- results: written by doc/results.tcl from the last signoff run -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results.tcl: $readme has no results markers"
    exit 1
}
# The table words each status "on the schematic", while the channel's benches run the front end
# from its layout (the run's notes name every other block as simulated with no layout extracted).
set rows [string map {" on the schematic" ", front end extracted"} [string trim [slurp $table]]]
set body "$begin\n\nFrom `signoff run signoff/tersa.toml` on $when (verdict $verdict), the front end from\nits extracted layout (capacitance only) and every other block from its schematic with\nestimated wire loads. Worst is the worst value over the corners, seeds and\ndetector loads of the row.\n\n$rows\n\n"
set text "[string range $text 0 [expr {$first - 1}]]$body[string range $text $last end]"
set stream [open $readme w]
puts -nonewline $stream $text
close $stream
