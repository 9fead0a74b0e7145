# Known-answer tests of bench/measure.tcl: tclsh tests/measure.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

# figures printed by one measurement, as a dict; the exit status under the key status
proc figures {mode folder} {
    global root
    set status 0
    if {[catch {exec tclsh $root/bench/measure.tcl $mode $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set result [dict create status $status]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected {tolerance 0.005}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

# a row's bound from the locked limits
proc limit {row bound} {
    global root
    set stream [open $root/signoff/tersa.limits.toml]
    set text [read $stream]
    close $stream
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"" $block] && [regexp -line "^$bound = (\\S+)" $block -> value]} {
            return $value
        }
    }
    error "no $bound for row $row"
}

test tail-8 {an 8% tail reads 8.0 and fails the tail row} -body {
    set f [figures pulse $cases/pulse_tail8]
    list [dict get $f status] [near [dict get $f tail_pct] 8.0] [expr {[dict get $f tail_pct] > [limit tail max]}]
} -result {0 1 1}

test pulse-peak {peak, gain, peaking time, untrimmed gain} -body {
    set f [figures pulse $cases/pulse_tail8]
    list [near [dict get $f peak_mv] 80.0] [near [dict get $f gain_mv_fc] 20.0] \
        [near [dict get $f tpeak_ns] 10.0] [near [dict get $f gain_untrimmed_mv_fc] 15.0]
} -result {1 1 1 1}

test pulse-untrimmed-peak {the run at bin 2 peaks 12 ns after arrival, the trimmed one 10 ns} -body {
    set f [figures pulse $cases/pulse_tail8]
    list [near [dict get $f tpeak_untrimmed_ns] 12.0] [near [dict get $f tpeak_ns] 10.0]
} -result {1 1}

test pulse-power {power in mW from the supply and its current} -body {
    near [dict get [figures pulse $cases/pulse_tail8] power_mw] 11.7
} -result 1

test pulse-vref {bump on VREF in mV} -body {
    near [dict get [figures pulse $cases/pulse_tail8] vref_bump_mv] 2.0
} -result 1

test tail-either-sign {the larger of a +3% and a -6% tail, in both orders} -body {
    list [near [dict get [figures pulse $cases/pulse_tail_up_down] tail_pct] 6.0] \
        [near [dict get [figures pulse $cases/pulse_tail_down_up] tail_pct] 6.0]
} -result {1 1}

test pulse-negative {a pulse of the wrong sign gives no peak} -body {
    expr {[dict get [figures pulse $cases/pulse_negative] peak_mv] < 1.0}
} -result 1

test pulse-garbled {a word in a row stops the measurement} -body {
    dict get [figures pulse $cases/pulse_garbled] status
} -result 1

test pulse-missing {a missing table stops the measurement} -body {
    dict get [figures pulse $cases/loop_45deg] status
} -result 1

test noise-enc {1 mV rms over 80 mV at 4 fC} -body {
    # 80 mV / (4 fC / q) per electron
    set per_electron [expr {0.080 * 1.602176634e-19 / 4e-15}]
    near [dict get [figures noise $cases/noise_1mv] enc_e] [expr {1e-3 / $per_electron}]
} -result 1

test noise-missing {no noise line in the log} -body {
    dict get [figures noise $cases/pulse_tail8] status
} -result 1

test loop-45 {two poles crossing at 10 MHz with 45 degrees} -body {
    set f [figures loop $cases/loop_45deg]
    list [near [dict get $f pm_deg] 45.0 0.002] [near [dict get $f fc_mhz] 10.0 0.01] \
        [near [dict get $f a0] 200.0] [near [dict get $f pole_c_mhz] 100.0 0.01] \
        [near [dict get $f ref_pm_deg] 45.0 0.002]
} -result {1 1 1 1 1}

test loop-wrapped {a loop crossing past -180 degrees is an error, not 322 degrees} -body {
    dict get [figures loop $cases/loop_unstable] status
} -result 1

test startup-time {first sample above 2 mA, and the final current} -body {
    set f [figures startup $cases/startup_0p8us]
    list [near [dict get $f time_us] 0.80] [near [dict get $f final_ma] 6.5]
} -result {1 1}

test startup-collapse {a current that falls back shows in the final figure} -body {
    set f [figures startup $cases/startup_collapse]
    list [near [dict get $f time_us] 0.80] [near [dict get $f final_ma] 0.5]
} -result {1 1}

test linearity {20 mV/fC at 2 fC against 19 mV/fC at 16 fC} -body {
    near [dict get [figures linearity $cases/linearity_5pct] gain_error_pct] 5.0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
