# Known-answer tests of bench/measure.tcl: tclsh tests/measure.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

# exit status and output of one measurement
proc measure {mode folder} {
    global root
    set status 0
    if {[catch {exec tclsh $root/bench/measure.tcl $mode $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# figures printed by one measurement, as a dict; the exit status under the key status
proc figures {mode folder} {
    lassign [measure $mode $folder] status output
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

# a row's bound from the locked limits, or from the project's own rows
proc limit {row bound} {
    global root
    foreach file {tersa.limits.toml tersa.toml} {
        set stream [open $root/signoff/$file]
        set text [read $stream]
        close $stream
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            if {[regexp -line "^name = \"$row\"" $block] && [regexp -line "^$bound = (\\S+)" $block -> value]} {
                return $value
            }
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

test pulse-stages {OUTM falls 20 mV at 8 ns, the shaper peaks at 88 mV, the followers pass 0.909} -body {
    set f [figures pulse $cases/pulse_tail8]
    list [near [dict get $f outm_peak_mv] 20.0] [near [dict get $f shaper_peak_mv] 88.0] \
        [near [dict get $f follower_gain] [expr {80.0 / 88.0}]]
} -result {1 1 1}

test pulse-untrimmed-time {the untrimmed pulse peaks 12 ns after arrival, the trimmed one 10 ns} -body {
    set f [figures pulse $cases/pulse_tail8]
    list [near [dict get $f tpeak_untrimmed_ns] 12.0 0.01] [near [dict get $f tpeak_ns] 10.0 0.01]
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

# A flat baseline under a negative pulse leaves the largest value at arrival. A simulated one has
# ripple there, and reads a small peak instead.
test pulse-negative {a pulse of the wrong sign gives no peak} -body {
    lassign [measure pulse $cases/pulse_negative] status output
    list $status [string match "*window's edge at 1e-07 s*" $output]
} -result {1 1}

test pulse-garbled {a word in a row stops the measurement} -body {
    dict get [figures pulse $cases/pulse_garbled] status
} -result 1

test pulse-missing {a missing table stops the measurement} -body {
    dict get [figures pulse $cases/loop_45deg] status
} -result 1

# the procedures themselves, for times finer than the printed figures
source $root/bench/measure.tcl

proc vertex_case {name} {
    global cases
    set table [measure::read_table $cases/$name/pulse_trim.txt]
    set shape [measure::pulse_figures $table $measure::t0]
    set time [measure::column $table time]
    set window [list $measure::t0 [expr {$measure::t0 + 500e-9}]]
    lassign [measure::maximum $time [measure::column $table outd] {*}$window] - sample
    list [expr {1e9 * [dict get $shape tpeak]}] [expr {1e9 * ($sample - $measure::t0)}] [dict get $shape peak]
}

test pulse-vertex {a peak 10.037 ns after arrival on 0.1 ns steps: the vertex within 5 ps, the largest sample 37 ps early} -body {
    lassign [vertex_case pulse_vertex] vertex sample peak
    list [expr {abs($vertex - 10.037) < 0.005}] [expr {abs($sample - 10.037) > 0.03}] \
        [expr {abs($sample - 10.037) > abs($vertex - 10.037)}] [near $peak 0.080 1e-4]
} -result {1 1 1 1}

test pulse-vertex-uneven {the same peak on 40 ps and 160 ps steps in turn} -body {
    lassign [vertex_case pulse_vertex_uneven] vertex sample peak
    list [expr {abs($vertex - 10.037) < 0.005}] [near $peak 0.080 1e-4]
} -result {1 1}

test pulse-edge {a run that stops on the rising edge has its largest value at the end, and no vertex} -body {
    lassign [measure pulse_trimmed $cases/pulse_rising] status output
    list $status [string match "*window's edge at 1.08e-07 s*" $output]
} -result {1 1}

test pulse-trimmed-short {a run that stops 60 ns after arrival gives the peak and its time, and no tail} -body {
    set f [figures pulse_trimmed $cases/pulse_short]
    list [dict get $f status] [near [dict get $f peak_mv] 80.0] [near [dict get $f gain_mv_fc] 20.0] \
        [near [dict get $f tpeak_ns] 10.0 0.001] [near [dict get $f power_mw] 11.7] \
        [near [dict get $f outm_peak_mv] 20.0] [near [dict get $f shaper_peak_mv] 88.0] \
        [near [dict get $f follower_gain] [expr {80.0 / 88.0}]] [dict exists $f tail_pct]
} -result {0 1 1 1 1 1 1 1 0}

test pulse-trimmed-long {a run to 600 ns gives the tail too, and nothing of the run at bin 2} -body {
    set f [figures pulse_trimmed $cases/pulse_tail8]
    list [dict get $f status] [near [dict get $f tail_pct] 8.0] [near [dict get $f gain_mv_fc] 20.0] \
        [dict exists $f gain_untrimmed_mv_fc] [dict exists $f vref_bump_mv]
} -result {0 1 1 0 0}

test pulse-trimmed-missing {a folder with no trimmed run stops the measurement} -body {
    dict get [figures pulse_trimmed $cases/loop_45deg] status
} -result 1

test pulse-full-short {the full pulse bench needs its run to reach the tail's window} -body {
    dict get [figures pulse $cases/pulse_short] status
} -result 1

test noise-enc {1 mV rms over 80 mV at 4 fC} -body {
    # 80 mV / (4 fC / q) per electron
    set per_electron [expr {0.080 * 1.602176634e-19 / 4e-15}]
    near [dict get [figures noise $cases/noise_1mv] enc_e] [expr {1e-3 / $per_electron}]
} -result 1

# one pole at 50 MHz; the input-referred density differs between the two frequencies
set one_pole [expr {sqrt(1.0 + 0.2 * 0.2) / sqrt(1.0 + 2.0 * 2.0)}]

test noise-transfer {|H| of one pole at 50 MHz, 100 MHz against 10 MHz} -body {
    set f [figures noise $cases/noise_1mv]
    list [dict get $f status] [near [dict get $f transfer_shape] $one_pole 0.001]
} -result {0 1}

test noise-transfer-between {the same with 10 MHz and 100 MHz between the sweep's points} -body {
    set f [figures noise $cases/noise_between]
    list [dict get $f status] [near [dict get $f transfer_shape] $one_pole 0.002]
} -result {0 1}

test noise-loglog {a slope of -20 dB a decade reads exactly between two points a hundredfold apart} -body {
    near [measure::loglog {1e6 1e8} {1.0 0.01} 1e7] 0.1 1e-9
} -result 1

test noise-transfer-narrow {a sweep that ends below 100 MHz stops the measurement} -body {
    lassign [measure noise $cases/noise_narrow] status output
    list $status [string match "*1e+08 Hz is outside the sweep*" $output]
} -result {1 1}

test noise-transfer-garbled {a word in the transfer table stops the measurement} -body {
    dict get [figures noise $cases/noise_transfer_garbled] status
} -result 1

test noise-transfer-missing {no transfer table stops the measurement} -body {
    lassign [measure noise $cases/noise_no_transfer] status output
    list $status [string match "*no file*noise_transfer.txt*" $output]
} -result {1 1}

test noise-short {a transient that stops 60 ns after arrival gives the same ENC} -body {
    set f [figures noise $cases/noise_short]
    list [dict get $f status] [near [dict get $f enc_e] [dict get [figures noise $cases/noise_1mv] enc_e] 1e-6]
} -result {0 1}

test noise-missing {no noise line in the log} -body {
    dict get [figures noise $cases/pulse_tail8] status
} -result 1

test loop-45 {two poles crossing at 10 MHz with 45 degrees} -body {
    set f [figures loop $cases/loop_45deg]
    list [near [dict get $f pm_deg] 45.0 0.002] [near [dict get $f fc_mhz] 10.0 0.01] \
        [near [dict get $f a0] 200.0] [near [dict get $f pole_c_mhz] 100.0 0.01] \
        [near [dict get $f ref_pm_deg] 45.0 0.002] [near [dict get $f pole_c_untrimmed_mhz] 80.0 0.01]
} -result {1 1 1 1 1 1}

test loop-wrapped {a loop crossing past -180 degrees is an error, not 322 degrees} -body {
    dict get [figures loop $cases/loop_unstable] status
} -result 1

test ofsdac-45 {the DAC loop's two-pole return ratio crossing at 10 MHz with 45 degrees} -body {
    # the sweep starts on the first pole, 1 kHz, so the first point reads 1.414e4 / sqrt(2)
    set f [figures ofsdac_loop $cases/ofsdac_45deg]
    list [dict get $f status] [near [dict get $f pm_deg] 45.0 0.002] [near [dict get $f fc_mhz] 10.0 0.01] \
        [near [dict get $f loop_dc] 1e4 0.001] \
        [expr {[dict get $f pm_deg] >= [limit ofsdac_phase_margin min]}]
} -result {0 1 1 1 0}

test ofsdac-wrapped {a DAC loop crossing past -180 degrees is an error, not 322 degrees} -body {
    dict get [figures ofsdac_loop $cases/ofsdac_unstable] status
} -result 1

test bias-half {a loop gain of 0.5 with two poles: DC, the peak at DC, the 3 dB frequency} -body {
    set f [figures bias_loop $cases/bias_half]
    # (1 + x^2)(1 + x^2/100) = 2 at x = f/1 MHz
    set x [expr {sqrt((-101.0 + sqrt(101.0 * 101.0 + 400.0)) / 2.0)}]
    list [dict get $f status] [near [dict get $f loop_dc] 0.5] [near [dict get $f loop_peak] 0.5] \
        [near [dict get $f loop_pole_mhz] $x 0.001] [expr {[dict get $f loop_peak] <= [limit bias_loop_gain max]}] \
        [near [dict get $f gm_loop_dc] 0.3] [near [dict get $f gm_loop_peak] 0.3]
} -result {0 1 1 1 1 1 1}

test gm-peaking {a gm core that peaks to 1.24 fails its row while the main core passes} -body {
    set f [figures bias_loop $cases/gm_peaking]
    list [dict get $f status] [near [dict get $f loop_peak] 0.5] [near [dict get $f gm_loop_peak] 1.2394 0.002] \
        [expr {[dict get $f gm_loop_peak] <= [limit gm_loop_gain max]}]
} -result {0 1 1 0}

test bias-peaking {a loop gain of 0.6 at DC that peaks to 1.24 reads the peak and fails the row} -body {
    set f [figures bias_loop $cases/bias_peaking]
    list [dict get $f status] [near [dict get $f loop_dc] 0.6] [near [dict get $f loop_peak] 1.2394 0.002] \
        [expr {[dict get $f loop_peak] <= [limit bias_loop_gain max]}]
} -result {0 1 1 0}

test bias-negative {a loop gain that starts at 180 degrees is an error} -body {
    dict get [figures bias_loop $cases/bias_negative] status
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

# front-end DC bench: logs written here, in the form ngspice prints
set dc_work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tersa_measure_[pid]]
file delete -force $dc_work

proc dc_case {name lines} {
    global dc_work
    set folder [file join $dc_work $name]
    file mkdir $folder
    set stream [open [file join $folder frontend_dc.log] w]
    puts $stream "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    foreach line $lines {
        puts $stream $line
    }
    close $stream
    return $folder
}

proc dc_log {bin extracted schematic offset offset_schematic} {
    list "trim_bin = $bin" "isup_extracted = $extracted" "isup_schematic = $schematic" \
        "outm_vref_extracted = $offset" "outm_vref_schematic = $offset_schematic"
}

test frontend-dc-known {4.30 mA against 4.25 mA is 1.18% high; OUTM 1.5 mV below VREF} -body {
    set f [figures frontend_dc [dc_case known [dc_log 2.0000000000e+00 4.3000000000e-03 4.2500000000e-03 -1.5000000000e-03 2.0000000000e-05]]]
    list [dict get $f status] [dict get $f trim_bin] [near [dict get $f isup_extracted_ma] 4.30] \
        [near [dict get $f isup_schematic_ma] 4.25] [near [dict get $f isup_dev_pct] [expr {100.0 * (4.30 / 4.25 - 1.0)}]] \
        [near [dict get $f outm_vref_mv] -1.5] [near [dict get $f outm_vref_schematic_mv] 0.02]
} -result {0 2 1 1 1 1 1}

test frontend-dc-low {a block that draws 2.45 mA against 3.68 mA reads -33% and keeps the sign of its offset} -body {
    set f [figures frontend_dc [dc_case low [dc_log 2 2.45e-3 3.68e-3 -17.9e-3 0.1e-3]]]
    list [dict get $f status] [near [dict get $f isup_dev_pct] -33.42 0.001] [near [dict get $f outm_vref_mv] -17.9] \
        [expr {[dict get $f isup_dev_pct] >= -2 && [dict get $f isup_dev_pct] <= 2}] \
        [expr {[dict get $f outm_vref_mv] >= -2 && [dict get $f outm_vref_mv] <= 2}]
} -result {0 1 1 0 0}

test frontend-dc-reversed {a current out of the VDD pin stops the measurement} -body {
    dict get [figures frontend_dc [dc_case reversed [dc_log 2 -4.3e-3 4.25e-3 0 0]]] status
} -result 1

test frontend-dc-missing {a log without the schematic's offset stops the measurement} -body {
    dict get [figures frontend_dc [dc_case missing [lrange [dc_log 2 4.3e-3 4.25e-3 0 0] 0 end-1]]] status
} -result 1

test frontend-dc-garbled {a word in place of a current stops the measurement} -body {
    dict get [figures frontend_dc [dc_case garbled [dc_log 2 nan 4.25e-3 0 0]]] status
} -result 1

test frontend-dc-twice {a value printed twice stops the measurement} -body {
    dict get [figures frontend_dc [dc_case twice [concat [dc_log 2 4.3e-3 4.25e-3 0 0] {"isup_extracted = 4.1e-3"}]]] status
} -result 1

test frontend-dc-bin {a bin that is not one of 0 to 4 stops the measurement} -body {
    dict get [figures frontend_dc [dc_case bin [dc_log 2.5 4.3e-3 4.25e-3 0 0]]] status
} -result 1

test frontend-dc-no-log {no log at all stops the measurement} -body {
    dict get [figures frontend_dc [file join $dc_work none]] status
} -result 1

file delete -force $dc_work

test row-known {gains of 20 to 21 mV/fC, a 5% spread, 0.9% crosstalk of either sign, a 2% tail, 10.5 mW a channel} -body {
    set f [figures row $cases/row_known]
    list [dict get $f status] [near [dict get $f gain_low_mv_fc] 20.0] [near [dict get $f gain_high_mv_fc] 21.0] \
        [near [dict get $f gain2_mv_fc] 21.0] [near [dict get $f gain_spread_pct] 5.0] \
        [near [dict get $f crosstalk_0_1_pct] 0.8] [near [dict get $f crosstalk_2_3_pct] 0.9] \
        [near [dict get $f crosstalk_3_0_pct] 0.3] [near [dict get $f crosstalk_pct] 0.9] \
        [near [dict get $f settle_2_pct] 2.0] [near [dict get $f settle_pct] 2.0] \
        [near [dict get $f power_per_channel_mw] 10.5] [near [dict get $f ia3_ma] 4.0]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1}

test row-dead-slice {a slice with no pulse of its own reads no gain and fails the row's gain row} -body {
    set f [figures row $cases/row_dead]
    list [dict get $f status] [expr {[dict get $f gain_low_mv_fc] < [limit row_gain_low min]}] \
        [expr {[dict get $f crosstalk_pct] > [limit crosstalk max]}]
} -result {0 1 1}

test row-missing {a folder with no row table stops the measurement} -body {
    lindex [measure row $cases/absent] 0
} -result 1

test row-startup-known {8 mA passed 2.52 us and 3.02 us after VDDA's ramp, the later counts; slices 4.1 to 4.4 mA} -body {
    set f [figures row_startup $cases/row_startup_known]
    list [dict get $f status] [near [dict get $f vdda_first_time_us] 2.52] [near [dict get $f vddo_first_time_us] 3.02] \
        [near [dict get $f time_us] 3.02] [near [dict get $f slice_a_low_ma] 4.1] [near [dict get $f slice_a_high_ma] 4.4] \
        [near [dict get $f slice_o_low_ma] 1.4]
} -result {0 1 1 1 1 1 1}

test row-startup-dead {a row that never reaches 8 mA with VDDA first reads no time, and its slices fall below the window} -body {
    set f [figures row_startup $cases/row_startup_dead]
    list [dict get $f status] [dict get $f time_us] [expr {[dict get $f slice_a_low_ma] < [limit row_slice_a_low min]}]
} -result {0 nan 1}

test row-interstrip {neighbours at +4%, -3% and +1% of an 80 mV pulse; strip 2 strays 2% late} -body {
    set f [figures row_interstrip $cases/row_interstrip_known]
    list [dict get $f status] [near [dict get $f peak_mv] 80.0] [near [dict get $f interstrip_pct] 4.0] \
        [near [dict get $f neighbour_2_pct] 3.0] [near [dict get $f settle_pct] 2.0]
} -result {0 1 1 1 1}

test row-noise {1 mV a slice is 312 e on an 80 mV peak at 4 fC; the sum holds 100 e of coherent noise} -body {
    set f [figures row_noise $cases/row_noise_known]
    list [dict get $f status] [near [dict get $f enc_0_e] 312.1 1e-3] [near [dict get $f coherent_enc_e] 100.0]
} -result {0 1 1}

test row-noise-negative {a sum quieter than its parts gives a negative radicand, printed with its sign} -body {
    set f [figures row_noise $cases/row_noise_negative]
    list [dict get $f status] [expr {[dict get $f coherent_radicand_e2] < 0}] [expr {[dict get $f coherent_enc_e] < 0}]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
