#!/usr/bin/env tclsh
# TERSA datasheet curves: run tables to gnuplot to PNG

namespace eval plot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scripts [file join $root build datasheet plots]
    variable size {640 400}
    variable panel_height 280
    variable colours {#1f4e9c #d9731a #2e8b3e #c0282d #7b4fa6 #6b4a2b #4a9fb5}

    # one colour a corner in every plot
    variable corners {tt ss_hot ff_cold ss_cold ff_hot ss_cold_hv_high}
}

namespace eval figure {}

source [file join $plot::root bench measure.tcl]

proc plot::fail {text} {
    puts stderr "plots: $text"
    exit 1
}

proc plot::require_numbers {what values} {
    if {[llength $values] == 0} {
        fail "$what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            fail "$what: '$value' is not a number"
        }
    }
}

# tables

# A table written by wrdata (with wr_singlescale and wr_vecnames), as a dict of columns.
proc plot::wrdata {path} {
    return [measure::read_table $path]
}

# A tab-separated table with one header line, such as a bench's bins.tsv. Text columns are kept.
proc plot::tsv {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 2} {
        fail "$path holds no rows"
    }
    set names [split [lindex $lines 0] "\t"]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line "\t"]
        if {[llength $fields] != [llength $names]} {
            fail "$path: a row of [llength $fields] fields under [llength $names] names"
        }
        foreach name $names value $fields {
            dict lappend table $name $value
        }
    }
    return $table
}

proc plot::column {table name {what table}} {
    if {![dict exists $table $name]} {
        fail "$what has no column $name (there are [dict keys $table])"
    }
    return [dict get $table $name]
}

# values * scale + shift, for a column in the plot's units
proc plot::scaled {values scale {shift 0}} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $scale + $shift}]
    }
    return $result
}

# series and charts

# One curve or set of points. Styles: line, dashed, linepoints, dashedpoints, points, open.
# Series with the same colour number share a colour.
proc plot::series {title xs ys style {colour {}}} {
    require_numbers "the x values of '$title'" $xs
    require_numbers "the y values of '$title'" $ys
    if {[llength $xs] != [llength $ys]} {
        fail "'$title' has [llength $xs] x values and [llength $ys] y values"
    }
    if {$style ni {line dashed linepoints dashedpoints points open}} {
        fail "'$title' has no style $style"
    }
    return [dict create title $title xs $xs ys $ys style $style colour $colour]
}

# The part of a series inside [low, high] on x; an empty part is an error.
proc plot::window {series low high} {
    set xs {}
    set ys {}
    foreach x [dict get $series xs] y [dict get $series ys] {
        if {$x >= $low && $x <= $high} {
            lappend xs $x
            lappend ys $y
        }
    }
    set all [dict get $series xs]
    if {[llength $xs] == 0 || [lindex $all 0] > $low || [lindex $all end] < $high} {
        fail "'[dict get $series title]' does not span $low to $high"
    }
    dict set series xs $xs
    dict set series ys $ys
    return $series
}

proc plot::corner_colour {corner} {
    variable corners
    set index [lsearch -exact $corners $corner]
    return [expr {$index < 0 ? [llength $corners] + 1 : $index + 1}]
}

proc plot::panel {ylabel args} {
    if {[llength $args] == 0} {
        fail "the panel '$ylabel' has no series"
    }
    return [dict create ylabel $ylabel series $args]
}

proc plot::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plot::style {series} {
    variable colours
    set colour [dict get $series colour]
    set with [dict get {
        line "lines lw 1.5"
        dashed "lines lw 1.5 dt 2"
        linepoints "linespoints lw 1.5 pt 7 ps 0.7"
        dashedpoints "linespoints lw 1.5 dt 2 pt 6 ps 0.8"
        points "points pt 7 ps 1.0"
        open "points pt 6 ps 1.0"
    } [dict get $series style]]
    if {$colour ne {}} {
        append with " lc rgb \"[lindex $colours [expr {($colour - 1) % [llength $colours]}]]\""
    }
    return $with
}

# Writes the gnuplot script of a chart and runs it. Options: -title, -xlabel, -xrange {low high},
# -marks (x values drawn as dotted vertical lines), -key (a gnuplot key position), -logx, -xtics (a
# step) and -yrange {low high}.
proc plot::draw {png panels args} {
    variable scripts
    variable size
    variable panel_height
    set options [dict merge {-title {} -xlabel {} -xrange {} -marks {} -key {top right} -logx 0 -xtics {} -yrange {}} $args]
    if {[llength $panels] == 0} {
        fail "$png has no panels"
    }
    lassign $size width height
    if {[llength $panels] > 1} {
        set height [expr {[llength $panels] * $panel_height}]
    }

    set name [file rootname [file tail $png]]
    set text "# $name, written by doc/plots.tcl\n"
    set count 0
    foreach panel $panels {
        foreach series [dict get $panel series] {
            append text "\$data$count << EOD\n"
            foreach x [dict get $series xs] y [dict get $series ys] {
                append text [format "%.6g %.6g\n" $x $y]
            }
            append text "EOD\n"
            incr count
        }
    }

    append text "set terminal pngcairo noenhanced size $width,$height font \"sans,10\"\n"
    append text "set output [quoted [file normalize $png]]\n"
    append text "set grid lc rgb \"#d0d0d0\"\n"
    append text "set offsets 0, 0, graph 0.04, graph 0.04\n"
    append text "set key [dict get $options -key] box opaque samplen 2 font \",9\"\n"
    if {[dict get $options -xrange] ne {}} {
        lassign [dict get $options -xrange] low high
        append text "set xrange \[$low:$high\]\n"
    }
    if {[dict get $options -logx]} {
        append text "set logscale x\n"
    }
    if {[dict get $options -xtics] ne {}} {
        append text "set xtics [dict get $options -xtics]\n"
    }
    if {[dict get $options -yrange] ne {}} {
        lassign [dict get $options -yrange] low high
        append text "set yrange \[$low:$high\]\n"
    }
    foreach mark [dict get $options -marks] {
        append text "set arrow from $mark, graph 0 to $mark, graph 1 nohead dt 3 lc rgb \"gray50\"\n"
    }
    if {[llength $panels] > 1} {
        append text "set lmargin 10\nset rmargin 3\n"
        append text "set multiplot layout [llength $panels],1 title [quoted [dict get $options -title]]\n"
    } elseif {[dict get $options -title] ne {}} {
        append text "set title [quoted [dict get $options -title]]\n"
    }

    # Only the first panel carries the key and only the last the x label, so the panels share them.
    set count 0
    set index 0
    foreach panel $panels {
        incr index
        append text "set ylabel [quoted [dict get $panel ylabel]]\n"
        if {$index == [llength $panels]} {
            append text "set xlabel [quoted [dict get $options -xlabel]]\n"
        } else {
            append text "unset xlabel\n"
        }
        if {$index > 1} {
            append text "unset key\n"
        }
        set plots {}
        foreach series [dict get $panel series] {
            lappend plots "\$data$count using 1:2 with [style $series] title [quoted [dict get $series title]]"
            incr count
        }
        append text "plot [join $plots ", \\\n    "]\n"
    }
    if {[llength $panels] > 1} {
        append text "unset multiplot\n"
    }

    file mkdir $scripts
    set script [file join $scripts $name.gp]
    set stream [open $script w]
    puts -nonewline $stream $text
    close $stream
    file delete $png
    # gnuplot's warnings (an empty range, a series it skipped) go to stderr, and any of them fails the plot
    if {[catch {exec gnuplot $script} message]} {
        file delete $png
        fail "gnuplot on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

# datasheet figures

# V(OUTP) - V(OUTN) at 4 fC, trimmed, at each corner of the pulse bench's run.
proc figure::pulse_corners {png run corners} {
    set series {}
    foreach corner [split $corners ,] {
        set table [plot::wrdata [file join $run spec pulse $corner pulse_trim.txt]]
        set time [plot::scaled [plot::column $table time] 1e9 [expr {-1e9 * $measure::t0}]]
        set out [plot::scaled [plot::column $table outd] 1e3]
        lappend series [plot::window [plot::series $corner $time $out line [plot::corner_colour $corner]] -10 80]
    }
    plot::draw $png [list [plot::panel "V(OUTP) - V(OUTN) (mV)" {*}$series]] \
        -title "4 fC into 20 pF, trimmed, front end extracted" \
        -xlabel "Time from charge arrival (ns)" -xrange {-10 80}
}

# Gain and peak time against the TRP reading, trimmed and at bin 2. The first table is the sweep
# across the bin edges, drawn as curves, and the bin edges are placed halfway between its points
# of different bins. Further tables are drawn as points.
proc figure::bins {png sweep args} {
    set gain {}
    set peak {}
    foreach path [concat [list $sweep] $args] {
        set table [plot::tsv $path]
        set corners [lsort -unique [plot::column $table corner $path]]
        if {[llength $corners] != 1} {
            plot::fail "$path holds corners $corners, not one"
        }
        set reading [plot::column $table trp_pct $path]
        if {$path eq $sweep} {
            lassign {linepoints dashedpoints} trimmed plain
        } else {
            lassign {points open} trimmed plain
        }
        set colour [plot::corner_colour $corners]
        foreach {figure columns} {gain {gain_mv_fc gain_untrimmed_mv_fc} peak {tpeak_ns tpeak_untrimmed_ns}} {
            lassign $columns column untrimmed
            lappend $figure \
                [plot::series "$corners, trimmed" $reading [plot::column $table $column $path] $trimmed $colour] \
                [plot::series "$corners, bin 2" $reading [plot::column $table $untrimmed $path] $plain $colour]
        }
    }

    set table [plot::tsv $sweep]
    set edges {}
    foreach low [lrange [plot::column $table trp_pct] 0 end-1] high [lrange [plot::column $table trp_pct] 1 end] \
            bin [lrange [plot::column $table bin] 0 end-1] next [lrange [plot::column $table bin] 1 end] {
        if {$bin != $next} {
            lappend edges [format %.4g [expr {($low + $high) / 2.0}]]
        }
    }
    if {[llength $edges] == 0} {
        plot::fail "$sweep crosses no bin edge"
    }

    plot::draw $png [list [plot::panel "Gain (mV/fC)" {*}$gain] [plot::panel "Peak time (ns)" {*}$peak]] \
        -title "4 fC into 20 pF, front end extracted" \
        -xlabel "TRP reading against nominal (%)" -xrange {-17 17} -marks $edges -key "bottom center"
}

# Gain against charge, each corner's as a share of its own gain at 2 fC: the model's sweep as a
# curve and the transistors' pulses as points.
proc figure::linearity {png args} {
    set series {}
    foreach path $args {
        set table [plot::tsv $path]
        set corners [lsort -unique [plot::column $table corner $path]]
        if {[llength $corners] != 1} {
            plot::fail "$path holds corners $corners, not one"
        }
        set colour [plot::corner_colour $corners]
        set charge [plot::column $table charge_fc $path]
        lappend series [plot::series "$corners, model" $charge [plot::column $table model_error_pct $path] line $colour]
        set xs {}
        set ys {}
        foreach q $charge error [plot::column $table transistor_error_pct $path] {
            if {$error ne "-"} {
                lappend xs $q
                lappend ys $error
            }
        }
        lappend series [plot::series "$corners, transistors" $xs $ys points $colour]
    }
    plot::draw $png [list [plot::panel "Gain against 2 fC (%)" {*}$series]] \
        -title "Linearity, trimmed, front end extracted" -xlabel "Charge (fC)" -xrange {0 41} -key "bottom left"
}

# Amplitude error of each hit of the pile-up record against a lone hit of the same charge,
# against the time since the hit before, split by whether the next hit comes before the peak.
proc figure::pileup {png path} {
    set table [plot::tsv $path]
    set before {}
    set after {}
    foreach gap [plot::column $table gap_ns $path] next [plot::column $table next_ns $path] \
            error [plot::column $table error_pct $path] tpeak [plot::column $table tpeak_ns $path] {
        if {$gap eq "-"} continue
        if {$next ne "-" && $next < $tpeak} {
            lappend before $gap $error
        } else {
            lappend after $gap $error
        }
    }
    set series {}
    foreach {title pairs style} [list "next hit later than the peak" $after points "next hit before the peak" $before open] {
        set xs {}
        set ys {}
        foreach {x y} $pairs {
            lappend xs $x
            lappend ys $y
        }
        lappend series [plot::series $title $xs $ys $style 1]
    }
    plot::draw $png [list [plot::panel "Amplitude against a lone hit (%)" {*}$series]] \
        -title "200 hits at 5 MHz, model at tt" -xlabel "Time since the hit before (ns)" -logx 1 -key "top right"
}

# The row's crosstalk at one corner: for each driven slice, the other slices' largest deviation
# within 200 ns of its charge, in percent of its peak, from the row bench's printed figures.
proc figure::crosstalk {png log} {
    if {[catch {open $log} stream]} {
        plot::fail "no file $log"
    }
    set text [read $stream]
    close $stream
    set series {}
    foreach i {0 1 2 3} {
        set xs {}
        set ys {}
        foreach j {0 1 2 3} {
            if {$j == $i} continue
            if {![regexp -line "^crosstalk_${i}_${j}_pct = (\\S+)\$" $text -> value]} {
                plot::fail "$log has no crosstalk_${i}_${j}_pct"
            }
            # each driven slice's points a little apart, so that equal values stay visible
            lappend xs [expr {$j + 0.08 * ($i - 1.5)}]
            lappend ys $value
        }
        lappend series [plot::series "charge into slice $i" $xs $ys points $i]
    }
    lappend series [plot::series "limit" {-0.2 3.2} {1 1} dashed 8]
    plot::draw $png [list [plot::panel "Crosstalk (% of the driven peak)" {*}$series]] \
        -title "Four-channel row, 4 fC, 20 pF a strip, tt" -xlabel "Receiving slice" -xrange {-0.2 3.2} \
        -xtics 1 -yrange {0 1.2} -key "bottom right"
}

if {[info script] eq $argv0} {
    set names [lmap name [info commands ::figure::*] {namespace tail $name}]
    set args [lassign $argv name png]
    if {$name ni $names || $png eq {}} {
        plot::fail "usage: plots.tcl [join [lsort $names] |] PNG ARGS"
    }
    figure::$name $png {*}$args
}
