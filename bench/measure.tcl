#!/usr/bin/env tclsh
# TERSA bench figures from the decks' wrdata tables

namespace eval measure {
    variable t0 100e-9
    variable qe 1.602176634e-19
}

proc measure::fail {text} {
    puts stderr "measure: $text"
    exit 1
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames.
# A complex vector has two columns of the same name; they are returned as NAME.re and NAME.im.
proc measure::read_table {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set lines {}
    foreach line [split [string trim [read $stream]] "\n"] {
        # a leading comment names a test case's generator; wrdata writes none
        if {[llength $lines] == 0 && [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    close $stream
    if {[llength $lines] < 3} {
        fail "$path holds no data"
    }
    set names [lindex $lines 0]
    set width [llength [lindex $lines 1]]
    if {$width != [llength $names]} {
        fail "$path: header [llength $names] names, rows $width numbers"
    }
    set labels {}
    for {set i 0} {$i < $width} {incr i} {
        set name [lindex $names $i]
        if {$name eq [lindex $names [expr {$i + 1}]]} {
            lappend labels "$name.re" "$name.im"
            incr i
        } else {
            lappend labels $name
        }
    }
    foreach label $labels {
        dict set table $label {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            fail "$path: a row of [llength $line] numbers, not $width"
        }
        foreach label $labels value $line {
            if {![regexp $number $value]} {
                fail "$path: '$value' is not a number"
            }
            dict lappend table $label $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name (there are [dict keys $table])"
    }
    return [dict get $table $name]
}

# Time-weighted mean of y over [from, to].
proc measure::mean {time y from to} {
    set area 0.0
    set span 0.0
    foreach t1 [lrange $time 0 end-1] t2 [lrange $time 1 end] y1 [lrange $y 0 end-1] y2 [lrange $y 1 end] {
        set a [expr {max($t1, $from)}]
        set b [expr {min($t2, $to)}]
        if {$b <= $a} continue
        set area [expr {$area + 0.5 * ($y1 + $y2) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span < 0.99 * ($to - $from)} {
        fail "the window [format %.4g $from] to [format %.4g $to] s is not inside the run"
    }
    return [expr {$area / $span}]
}

# Largest value of y inside [from, to], and its time.
proc measure::maximum {time y from to} {
    set best {}
    foreach t $time value $y {
        if {$t < $from || $t > $to} continue
        if {$best eq {} || $value > [lindex $best 0]} {
            set best [list $value $t]
        }
    }
    if {$best eq {} || [lindex $time end] < $to} {
        fail "the window [format %.4g $from] to [format %.4g $to] s is not inside the run"
    }
    return $best
}

# Vertex of the parabola through the largest sample of y inside [from, to] and its two
# neighbours, as {value time}.
proc measure::vertex {time y from to} {
    set first {}
    set last {}
    set best {}
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t < $from || $t > $to} continue
        if {$first eq {}} {
            set first $i
        }
        set last $i
        if {$best eq {} || [lindex $y $i] > [lindex $y $best]} {
            set best $i
        }
    }
    if {$best eq {} || [lindex $time end] < $to} {
        fail "the window [format %.4g $from] to [format %.4g $to] s is not inside the run"
    }
    if {$best == $first || $best == $last} {
        fail "the largest value of [format %.4g $from] to [format %.4g $to] s lies on the window's edge at [format %.4g [lindex $time $best]] s, so it has no vertex"
    }

    lassign [lrange $time [expr {$best - 1}] [expr {$best + 1}]] t1 t2 t3
    lassign [lrange $y [expr {$best - 1}] [expr {$best + 1}]] y1 y2 y3
    if {$t2 <= $t1 || $t3 <= $t2} {
        fail "time does not increase at [format %.4g $t2] s"
    }
    set rise [expr {($y2 - $y1) / ($t2 - $t1)}]
    set bend [expr {(($y3 - $y2) / ($t3 - $t2) - $rise) / ($t3 - $t1)}]
    set at [expr {0.5 * ($t1 + $t2) - $rise / (2.0 * $bend)}]
    set top [expr {$y1 + $rise * ($at - $t1) + $bend * ($at - $t1) * ($at - $t2)}]
    return [list $top $at]
}

proc measure::largest_deviation {time y base from to} {
    set shifted {}
    foreach value $y {
        lappend shifted [expr {abs($value - $base)}]
    }
    return [lindex [maximum $time $shifted $from $to] 0]
}

proc measure::say {name value {digits 4}} {
    if {![string is double -strict $value] || $value != $value} {
        puts "$name = nan"
    } else {
        puts "$name = [format %.${digits}g $value]"
    }
}

# One charge pulse at start: its peak over the baseline and the peak's time, and the tail if the
# run goes on for 500 ns after the start.
proc measure::pulse_figures {table start} {
    set time [column $table time]
    set out [column $table outd]
    set base [mean $time $out [expr {$start - 50e-9}] $start]
    set end [expr {$start + 500e-9}]
    set stop [lindex $time end]
    lassign [vertex $time $out $start [expr {min($end, $stop)}]] top at
    set peak [expr {$top - $base}]
    set figures [dict create peak $peak tpeak [expr {$at - $start}] base $base]
    if {$stop < $end} {
        return $figures
    }

    set tail nan
    if {$peak > 0} {
        set far [largest_deviation $time $out $base [expr {$start + 60e-9}] $end]
        set tail [expr {100.0 * $far / $peak}]
    }
    dict set figures tail $tail
    return $figures
}

# The trimmed run's figures as a dict in the rows' units; the tail only if the run is long enough.
proc measure::trimmed_figures {table} {
    variable t0
    set charge_fc 4.0
    set shape [pulse_figures $table $t0]
    set peak_mv [expr {1e3 * [dict get $shape peak]}]
    set figures [dict create \
        peak_mv $peak_mv \
        gain_mv_fc [expr {$peak_mv / $charge_fc}] \
        tpeak_ns [expr {1e9 * [dict get $shape tpeak]}]]
    if {[dict exists $shape tail]} {
        dict set figures tail_pct [dict get $shape tail]
    }

    # stage peaks: OUTM falls for positive charge
    set time [column $table time]
    set falling {}
    foreach value [column $table outm] {
        lappend falling [expr {-$value}]
    }
    set preamp [pulse_figures [dict create time $time outd $falling] $t0]
    set shaper [pulse_figures [dict create time $time outd [column $table shd]] $t0]
    dict set figures outm_peak_mv [expr {1e3 * [dict get $preamp peak]}]
    dict set figures shaper_peak_mv [expr {1e3 * [dict get $shaper peak]}]
    dict set figures follower_gain [expr {[dict get $shape peak] / [dict get $shaper peak]}]

    set supply [mean $time [column $table vsup] [expr {$t0 - 50e-9}] $t0]
    set current [mean $time [column $table isup] [expr {$t0 - 50e-9}] $t0]
    dict set figures power_mw [expr {1e3 * $supply * $current}]

    # the slice's two domains, where the run brings out their ammeters
    foreach {column name} {isa slice_a_ma iso slice_o_ma} {
        if {[dict exists $table $column]} {
            dict set figures $name [expr {1e3 * [mean $time [column $table $column] [expr {$t0 - 50e-9}] $t0]}]
        }
    }
    return $figures
}

# The pulse bench's figures, trimmed and at bin 2, as a dict in the rows' units.
proc measure::pulse_run {folder} {
    variable t0
    set charge_fc 4.0
    set trimmed [read_table [file join $folder pulse_trim.txt]]
    set plain [read_table [file join $folder pulse_bin2.txt]]
    set own [trimmed_figures $trimmed]
    if {![dict exists $own tail_pct]} {
        fail "$folder/pulse_trim.txt stops before [format %.4g [expr {$t0 + 500e-9}]] s, so it gives no tail"
    }
    set plain_shape [pulse_figures $plain $t0]
    set figures [dict create]
    foreach name {peak_mv gain_mv_fc tpeak_ns tail_pct} {
        dict set figures $name [dict get $own $name]
    }
    dict set figures gain_untrimmed_mv_fc [expr {1e3 * [dict get $plain_shape peak] / $charge_fc}]
    dict set figures tpeak_untrimmed_ns [expr {1e9 * [dict get $plain_shape tpeak]}]
    foreach name {outm_peak_mv shaper_peak_mv follower_gain power_mw} {
        dict set figures $name [dict get $own $name]
    }
    foreach name {slice_a_ma slice_o_ma} {
        if {[dict exists $own $name]} {
            dict set figures $name [dict get $own $name]
        }
    }

    set time [column $trimmed time]
    set vref [column $trimmed vref]
    set rest [mean $time $vref [expr {$t0 - 50e-9}] $t0]
    dict set figures vref_bump_mv [expr {1e3 * [largest_deviation $time $vref $rest $t0 [expr {$t0 + 500e-9}]]}]
    return $figures
}

proc measure::pulse {folder} {
    dict for {name value} [pulse_run $folder] {
        say $name $value
    }
}

# The trimmed run alone, which may stop short of the tail's window.
proc measure::pulse_trimmed {folder} {
    dict for {name value} [trimmed_figures [read_table [file join $folder pulse_trim.txt]]] {
        say $name $value
    }
}

# Magnitude at one frequency, interpolated in log-log between the sweep's points.
proc measure::loglog {frequency magnitude at} {
    if {$at < [lindex $frequency 0] || $at > [lindex $frequency end]} {
        fail "[format %.4g $at] Hz is outside the sweep, [format %.4g [lindex $frequency 0]] to [format %.4g [lindex $frequency end]] Hz"
    }
    for {set i 1} {$i < [llength $frequency]} {incr i} {
        set f1 [lindex $frequency [expr {$i - 1}]]
        set f2 [lindex $frequency $i]
        if {$at <= $f2} {
            set m1 [lindex $magnitude [expr {$i - 1}]]
            set m2 [lindex $magnitude $i]
            set share [expr {log($at / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($m1) + $share * (log($m2) - log($m1)))}]
        }
    }
}

# |H(100 MHz)| / |H(10 MHz)| from the output and input-referred noise densities, whose ratio is
# the gain from the noise input to the output.
proc measure::transfer_shape {path} {
    set table [read_table $path]
    set frequency [column $table frequency]
    set magnitude {}
    set last 0.0
    foreach f $frequency output [column $table onoise_spectrum] input [column $table inoise_spectrum] {
        if {$f <= $last} {
            fail "$path: frequency [format %.4g $f] Hz does not rise"
        }
        if {$output <= 0 || $input <= 0} {
            fail "$path: a noise density at [format %.4g $f] Hz is not positive"
        }
        lappend magnitude [expr {$output / $input}]
        set last $f
    }
    return [expr {[loglog $frequency $magnitude 100e6] / [loglog $frequency $magnitude 10e6]}]
}

# ENC: integrated output noise over the peak that one electron gives.
proc measure::noise {folder} {
    variable t0
    variable qe
    set charge 4e-15
    set log [file join $folder run.log]
    if {![file readable $log]} {
        fail "no file $log"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {![regexp -line {^onoise_v = ([-+0-9.eE]+)\s*$} $text -> rms]} {
        fail "$log has no line 'onoise_v = number'"
    }
    set shape [pulse_figures [read_table [file join $folder noise_pulse.txt]] $t0]
    set transfer [transfer_shape [file join $folder noise_transfer.txt]]
    set peak [dict get $shape peak]
    if {$peak <= 0} {
        say enc_e nan
    } else {
        say enc_e [expr {$rms / ($peak * $qe / $charge)}]
        say noise_uv [expr {1e6 * $rms}]
    }
    say transfer_shape $transfer
}

# Phase in degrees, unwrapped from the first point.
proc measure::unwrapped_phase {re im} {
    set pi [expr {acos(-1)}]
    set phase {}
    set last {}
    foreach x $re y $im {
        set p [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$last ne {}} {
            while {$p - $last > 180.0} { set p [expr {$p - 360.0}] }
            while {$p - $last < -180.0} { set p [expr {$p + 360.0}] }
        }
        lappend phase $p
        set last $p
    }
    return $phase
}

# Unity crossing of a return ratio and the phase margin there. The return ratio of a
# negative-feedback loop starts near 0 degrees, so the margin is 180 plus the unwrapped
# phase at the crossing; a margin outside 0 to 180 means the loop or the probe is wrong.
proc measure::margin {table name} {
    set frequency [column $table frequency]
    set re [column $table $name.re]
    set im [column $table $name.im]
    set phase [unwrapped_phase $re $im]
    set magnitude {}
    foreach x $re y $im {
        lappend magnitude [expr {hypot($x, $y)}]
    }
    if {[lindex $magnitude 0] <= 1.0} {
        fail "$name: loop gain [format %.3g [lindex $magnitude 0]] at [format %.3g [lindex $frequency 0]] Hz, below 1"
    }
    set count [llength $frequency]
    for {set i 1} {$i < $count} {incr i} {
        set m1 [lindex $magnitude [expr {$i - 1}]]
        set m2 [lindex $magnitude $i]
        if {$m1 > 1.0 && $m2 <= 1.0} {
            set f1 [lindex $frequency [expr {$i - 1}]]
            set f2 [lindex $frequency $i]
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set crossing [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set p1 [lindex $phase [expr {$i - 1}]]
            set p2 [lindex $phase $i]
            set margin [expr {180.0 + $p1 + $share * ($p2 - $p1)}]
            if {$margin < 0 || $margin > 180} {
                fail "$name: phase margin [format %.1f $margin] deg is outside 0 to 180"
            }
            return [list $margin $crossing [lindex $magnitude 0]]
        }
    }
    fail "$name: the loop gain never falls to 1"
}

# Low-frequency gain of a forward path and its -3 dB frequency.
proc measure::pole {table name} {
    set frequency [column $table frequency]
    set re [column $table $name.re]
    set im [column $table $name.im]
    set gain {}
    foreach x $re y $im {
        lappend gain [expr {hypot($x, $y)}]
    }
    set dc [lindex $gain 0]
    set corner [expr {$dc / sqrt(2.0)}]
    for {set i 1} {$i < [llength $gain]} {incr i} {
        set g1 [lindex $gain [expr {$i - 1}]]
        set g2 [lindex $gain $i]
        if {$g1 > $corner && $g2 <= $corner} {
            set f1 [lindex $frequency [expr {$i - 1}]]
            set f2 [lindex $frequency $i]
            set share [expr {log($g1 / $corner) / log($g1 / $g2)}]
            return [list $dc [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]]
        }
    }
    fail "$name: the gain never falls 3 dB"
}

# Margin, crossing and low-frequency loop gain of a return ratio, under a prefix.
proc measure::say_margin {table name {prefix {}}} {
    lassign [margin $table $name] pm fc low
    say ${prefix}pm_deg $pm
    say ${prefix}fc_mhz [expr {$fc / 1e6}]
    say ${prefix}loop_dc $low
}

proc measure::loop {folder} {
    set preamp [read_table [file join $folder loop_pre.txt]]
    say_margin $preamp tpre
    lassign [pole $preamp apre] a0 corner
    say a0 $a0
    say pole_c_mhz [expr {$corner / 1e6}]
    lassign [pole [read_table [file join $folder loop_bin2.txt]] apre] a0 corner
    say pole_c_untrimmed_mhz [expr {$corner / 1e6}]

    say_margin [read_table [file join $folder loop_ref.txt]] tref ref_
}

# Offset DAC's unit reference: the return ratio from the bench's two injections, its margin
# (unwrapped from DC, outside 0 to 180 an error) and its crossing.
proc measure::ofsdac_loop {folder} {
    say_margin [read_table [file join $folder ofsdac_loop.txt]] tdac
}

# Loop gain of a positive-feedback loop: its value at the first point, which must be real and
# positive (a phase beyond 10 degrees there means the loop or the probe is not what it claims),
# and its largest magnitude over the sweep.
proc measure::positive_loop {table name} {
    set frequency [column $table frequency]
    set re [column $table $name.re]
    set im [column $table $name.im]
    set pi [expr {acos(-1)}]
    set phase [expr {atan2([lindex $im 0], [lindex $re 0]) * 180.0 / $pi}]
    if {abs($phase) > 10.0} {
        fail "$name: loop gain at [format %.3g [lindex $frequency 0]] Hz has a phase of [format %.1f $phase] deg, not that of positive feedback"
    }
    set peak 0.0
    foreach x $re y $im {
        set peak [expr {max($peak, hypot($x, $y))}]
    }
    return [list [expr {hypot([lindex $re 0], [lindex $im 0])}] $peak]
}

# Bias cores: the loop gain at DC, its largest magnitude at any frequency, and for the main core
# where it falls 3 dB.
proc measure::bias_loop {folder} {
    set table [read_table [file join $folder bias_loop.txt]]
    lassign [positive_loop $table lbias] low peak
    say loop_dc $low
    say loop_peak $peak
    lassign [pole $table lbias] low corner
    say loop_pole_mhz [expr {$corner / 1e6}]

    set table [read_table [file join $folder gm_loop.txt]]
    lassign [positive_loop $table lgm] low peak
    say gm_loop_dc $low
    say gm_loop_peak $peak
}

# Start-up: time from the start of the supply ramp until the supply current first exceeds 2 mA.
proc measure::startup {folder} {
    set table [read_table [file join $folder startup.txt]]
    set time [column $table time]
    set current [column $table isup]
    set start nan
    foreach t $time i $current {
        if {$i > 2e-3} {
            set start [expr {1e6 * $t}]
            break
        }
    }
    say time_us $start

    # the current must stay up, not only cross once
    set end [lindex $time end]
    say final_ma [expr {1e3 * [mean $time $current [expr {$end - 1e-6}] $end]}]
}

# Gain at 2 fC (arriving at t0) against 16 fC (arriving 600 ns later).
proc measure::linearity {folder} {
    variable t0
    set table [read_table [file join $folder linearity.txt]]
    set small [dict get [pulse_figures $table $t0] peak]
    set large [dict get [pulse_figures $table [expr {$t0 + 600e-9}]] peak]
    if {$small <= 0 || $large <= 0} {
        say gain_error_pct nan
        return
    }
    say gain_2fc_mv_fc [expr {1e3 * $small / 2.0}]
    say gain_16fc_mv_fc [expr {1e3 * $large / 16.0}]
    say gain_error_pct [expr {100.0 * abs(($large / 16.0) / ($small / 2.0) - 1.0)}]
}

# Values that an ngspice log prints as "name = number", each exactly once.
proc measure::log_values {path names} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            fail "$path prints $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![regexp "^$number\$" $value]} {
            fail "$path: $name reads '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Supply current and OUTM - VREF of the extracted block against its schematic. The current is
# that of the block's own VDD pin, so it must be positive in both; a negative one means an
# ammeter turned round, and zero in the schematic leaves nothing to compare with.
proc measure::frontend_dc {folder} {
    set log [file join $folder frontend_dc.log]
    set values [log_values $log {trim_bin isup_extracted isup_schematic outm_vref_extracted outm_vref_schematic}]
    foreach name [dict keys $values] {
        set $name [dict get $values $name]
    }
    if {$trim_bin != round($trim_bin) || $trim_bin < 0 || $trim_bin > 4} {
        fail "$log: bin $trim_bin"
    }
    if {$isup_extracted < 0 || $isup_schematic <= 0} {
        fail "$log: the blocks draw $isup_extracted A (extracted) and $isup_schematic A (schematic) from VDD"
    }
    say trim_bin $trim_bin
    say isup_extracted_ma [expr {1e3 * $isup_extracted}]
    say isup_schematic_ma [expr {1e3 * $isup_schematic}]
    say isup_dev_pct [expr {100.0 * ($isup_extracted / $isup_schematic - 1.0)}]
    say outm_vref_mv [expr {1e3 * $outm_vref_extracted}]
    say outm_vref_schematic_mv [expr {1e3 * $outm_vref_schematic}]
}

# The row bench: slice i's charge arrives at t0 + i x 1 us. Each slice's gain from its own pulse,
# the crosstalk as the largest deviation of any other slice's output from its baseline within
# 200 ns of an arrival, in percent of the driven slice's peak, over the twelve pairs, the power a
# channel and every slice's two supply currents, idle before the first arrival.
proc measure::row {folder} {
    variable t0
    set gap 1e-6
    set charge_fc 4.0
    set table [read_table [file join $folder row.txt]]
    set time [column $table time]
    set slices {0 1 2 3}
    set peaks {}
    foreach i $slices {
        set start [expr {$t0 + $i * $gap}]
        set out [column $table out$i]
        set base [mean $time $out [expr {$start - 50e-9}] $start]
        # a slice with no pulse of its own may have its largest sample on the window's edge,
        # where there is no vertex: then the sample itself
        set end [expr {$start + 60e-9}]
        lassign [maximum $time $out $start $end] top at
        set inside [lmap s $time {expr {$s >= $start && $s <= $end ? $s : [continue]}}]
        if {$at > [lindex $inside 0] && $at < [lindex $inside end]} {
            lassign [vertex $time $out $start $end] top
        }
        lappend peaks [expr {$top - $base}]
        say gain${i}_mv_fc [expr {1e3 * ($top - $base) / $charge_fc}]
    }
    set gains [lmap peak $peaks {expr {1e3 * $peak / $charge_fc}}]
    say gain_low_mv_fc [tcl::mathfunc::min {*}$gains]
    say gain_high_mv_fc [tcl::mathfunc::max {*}$gains]
    set low [tcl::mathfunc::min {*}$gains]
    say gain_spread_pct [expr {$low > 0 ? 100.0 * ([tcl::mathfunc::max {*}$gains] / $low - 1.0) : "nan"}]

    set worst 0.0
    foreach i $slices {
        set start [expr {$t0 + $i * $gap}]
        set peak [lindex $peaks $i]
        foreach j $slices {
            if {$j == $i} continue
            set out [column $table out$j]
            set base [mean $time $out [expr {$start - 50e-9}] $start]
            set far [largest_deviation $time $out $base $start [expr {$start + 200e-9}]]
            if {$peak <= 0} {
                set share nan
                set worst nan
            } else {
                set share [expr {100.0 * $far / $peak}]
                if {$worst == $worst} {
                    set worst [expr {max($worst, $share)}]
                }
            }
            say crosstalk_${i}_${j}_pct $share
        }
    }
    say crosstalk_pct $worst

    # settling: each slice's largest deviation from its baseline from 200 ns after its own
    # arrival to the next arrival (or the run's end), in percent of its peak
    set stop [lindex $time end]
    set settle 0.0
    foreach i $slices {
        set start [expr {$t0 + $i * $gap}]
        set peak [lindex $peaks $i]
        set out [column $table out$i]
        set base [mean $time $out [expr {$start - 50e-9}] $start]
        set far [largest_deviation $time $out $base [expr {$start + 200e-9}] [expr {min($start + $gap, $stop)}]]
        set share [expr {$peak > 0 ? 100.0 * $far / $peak : "nan"}]
        say settle_${i}_pct $share
        set settle [expr {$share eq "nan" || $settle eq "nan" ? "nan" : max($settle, $share)}]
    }
    say settle_pct $settle

    set idle_from [expr {$t0 - 50e-9}]
    set power [expr {[mean $time [column $table pa] $idle_from $t0] + [mean $time [column $table po] $idle_from $t0]}]
    say power_mw [expr {1e3 * $power}]
    say power_per_channel_mw [expr {1e3 * $power / [llength $slices]}]
    foreach i $slices {
        say ia${i}_ma [expr {1e3 * [mean $time [column $table ia$i] $idle_from $t0]}]
        say io${i}_ma [expr {1e3 * [mean $time [column $table io$i] $idle_from $t0]}]
    }
}

# First time at which y exceeds level, at or after from; nan if it never does.
proc measure::first_above {time y level from} {
    foreach t $time value $y {
        if {$t >= $from && $value > $level} {
            return $t
        }
    }
    return nan
}

# A start-up run of the row: the time from start until the row's VDDA current exceeds 8 mA, and
# the smallest and largest of the slices' VDDA and VDDO currents over the run's last microsecond.
proc measure::row_start {path start} {
    set table [read_table $path]
    set time [column $table time]
    set stop [lindex $time end]
    set crossing [first_above $time [column $table ia] 8e-3 $start]
    set figures [dict create time_us [expr {$crossing eq "nan" ? "nan" : 1e6 * ($crossing - $start)}]]
    foreach domain {a o} {
        set currents {}
        foreach i {0 1 2 3} {
            lappend currents [expr {1e3 * [mean $time [column $table i$domain$i] [expr {$stop - 1e-6}] $stop]}]
        }
        dict set figures slice_${domain}_low_ma [tcl::mathfunc::min {*}$currents]
        dict set figures slice_${domain}_high_ma [tcl::mathfunc::max {*}$currents]
    }
    return $figures
}

# Both orders of the domains' ramps: the later time, and the slices' currents over both runs.
proc measure::row_startup {folder} {
    set first [row_start [file join $folder row_startup_a.txt] 0.0]
    set second [row_start [file join $folder row_startup_o.txt] 1e-6]
    foreach {name figures} [list vdda_first $first vddo_first $second] {
        dict for {key value} $figures {
            say ${name}_$key $value
        }
    }
    set times [list [dict get $first time_us] [dict get $second time_us]]
    if {"nan" in $times} {
        say time_us nan
    } else {
        say time_us [tcl::mathfunc::max {*}$times]
    }
    foreach domain {a o} {
        say slice_${domain}_low_ma [expr {min([dict get $first slice_${domain}_low_ma], [dict get $second slice_${domain}_low_ma])}]
        say slice_${domain}_high_ma [expr {max([dict get $first slice_${domain}_high_ma], [dict get $second slice_${domain}_high_ma])}]
    }
}

proc measure::row_startup_zero {folder} {
    dict for {key value} [row_start [file join $folder row_startup_z.txt] 0.0] {
        say $key $value
    }
}

# The interstrip bench: 4 fC into strip 1 at t0. Each neighbour's largest deviation from its
# baseline within 200 ns, in percent of slice 1's peak, and how far any output still strays from
# 200 to 500 ns after the charge.
proc measure::row_interstrip {folder} {
    variable t0
    set table [read_table [file join $folder row_interstrip.txt]]
    set time [column $table time]
    set out [column $table out1]
    set base [mean $time $out [expr {$t0 - 50e-9}] $t0]
    lassign [vertex $time $out $t0 [expr {$t0 + 60e-9}]] top
    set peak [expr {$top - $base}]
    say peak_mv [expr {1e3 * $peak}]
    set worst 0.0
    set settle 0.0
    foreach j {0 1 2 3} {
        set out [column $table out$j]
        set base [mean $time $out [expr {$t0 - 50e-9}] $t0]
        set late [largest_deviation $time $out $base [expr {$t0 + 200e-9}] [expr {$t0 + 500e-9}]]
        set settle [expr {max($settle, $late)}]
        if {$j == 1} continue
        set far [largest_deviation $time $out $base $t0 [expr {$t0 + 200e-9}]]
        say neighbour_${j}_pct [expr {$peak > 0 ? 100.0 * $far / $peak : "nan"}]
        set worst [expr {max($worst, $far)}]
    }
    say interstrip_pct [expr {$peak > 0 ? 100.0 * $worst / $peak : "nan"}]
    say settle_pct [expr {$peak > 0 ? 100.0 * $settle / $peak : "nan"}]
}

# The row's noise: each output's and the sum's rms noise in electrons, on the scale of slice 0's
# 4 fC peak, and the coherent part, sqrt((N_sum^2 - N_0^2 - N_1^2 - N_2^2 - N_3^2) / 12), printed
# with the sign of its radicand.
proc measure::row_noise {folder} {
    variable t0
    variable qe
    set electrons [expr {4e-15 / $qe}]
    set values [log_values [file join $folder run.log] {n_sum n_0 n_1 n_2 n_3}]
    set table [read_table [file join $folder row_noise_pulse.txt]]
    set time [column $table time]
    set out [column $table out0]
    set base [mean $time $out [expr {$t0 - 50e-9}] $t0]
    lassign [vertex $time $out $t0 [expr {$t0 + 60e-9}]] top
    set per_electron [expr {($top - $base) / $electrons}]
    if {$per_electron <= 0} {
        fail "slice 0 gives no positive pulse"
    }
    set radicand [expr {pow([dict get $values n_sum] / $per_electron, 2)}]
    foreach i {0 1 2 3} {
        set enc [expr {[dict get $values n_$i] / $per_electron}]
        say enc_${i}_e $enc
        set radicand [expr {$radicand - $enc * $enc}]
    }
    say enc_sum_e [expr {[dict get $values n_sum] / $per_electron}]
    say coherent_radicand_e2 $radicand
    say coherent_enc_e [expr {$radicand >= 0 ? sqrt($radicand / 12.0) : -sqrt(-$radicand / 12.0)}]
}

if {[info script] eq $argv0} {
    lassign $argv mode folder
    if {$mode ni {pulse pulse_trimmed noise loop ofsdac_loop bias_loop startup linearity frontend_dc row row_startup row_startup_zero row_interstrip row_noise} || $folder eq {}} {
        measure::fail "usage: measure.tcl pulse|pulse_trimmed|noise|loop|ofsdac_loop|bias_loop|startup|linearity|frontend_dc|row|row_startup|row_startup_zero|row_interstrip|row_noise DIR"
    }
    measure::$mode $folder
}
