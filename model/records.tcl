#!/usr/bin/env tclsh
# TERSA model records: the linearity sweep and a pile-up record, run on the model bench's card

source [file join [file dirname [file dirname [file normalize [info script]]]] bench model.tcl]

namespace eval records {
    variable charges_fc {0.5 1 2 3 4 6 8 10 12 16 20 25 30 35 40}
    variable transistor_charges_fc {2 16 40}
    variable reference_fc 2

    # pile-up: 200 hits at a mean rate of 5 MHz, charges of 2.5 fC plus an exponential tail of mean
    # 2 fC (a rough MIP spectrum in 300 um of silicon), from a fixed seed
    variable hits 200
    variable rate_hz 5e6
    variable charge_floor_fc 2.5
    variable charge_tail_fc 2.0
    variable charge_top_fc 40
    variable seed 1

    # hits this far from the one before and the one after count as isolated
    variable isolated_ns 100
}

# The model bench's run at one corner, and the card it wrote for the corner's bin.
proc records::model_run {folder corner} {
    set run [file join $folder model spec model $corner model_trimmed]
    foreach name {model_card.spice tersa_channel.osdi} {
        if {![file exists [file join $run $name]]} {
            error "no $name in $run: run the model bench at $corner first"
        }
    }
    return $run
}

# The channel's own pulses on transistors at each charge, run with the header and cells of the model
# bench's run at the corner; returns {charge peak_mv ...}.
proc records::transistor_peaks {folder corner charges} {
    set cells [file join $folder model spec model $corner]
    foreach name {header.spice cells.spice} {
        if {![file exists [file join $cells $name]]} {
            error "no $name in $cells: run the model bench at $corner first"
        }
    }
    set bench [file join $model::root bench]
    set text [bins::slurp [file join $bench pulse.spice]]
    set jobs {}
    foreach charge $charges {
        set deck [regsub -line {^(\.param\s.*\m)qin=\S+} $text "\\1qin=${charge}f"]
        if {$deck eq $text} {
            error "the pulse deck sets no qin"
        }
        set point [file join $folder transistors $corner q$charge]
        file mkdir $point
        bins::spill [file join $point pulse.spice] [bins::point_deck "TERSA model record: the channel at $charge fC" \
            $deck $bench [file join $cells header.spice] [file join $cells cells.spice]]
        lappend jobs [list $point pulse.spice]
    }
    bins::run_all $jobs
    set peaks [dict create]
    foreach charge $charges {
        dict set peaks $charge [dict get [measure::pulse_run [file join $folder transistors $corner q$charge]] peak_mv]
    }
    return $peaks
}

# Runs the model's pulse deck at one charge in its own folder; returns the peak in V.
proc records::model_peak {run folder charge_fc} {
    set bench [file join $model::root bench]
    set text [bins::slurp [file join $bench model_pulse.spice]]
    set cdet [model::deck_parameter [bins::slurp [file join $bench pulse.spice]] cdet]
    file mkdir $folder
    file copy -force [file join $run tersa_channel.osdi] $folder
    bins::spill [file join $folder model_pulse.spice] [model::deck "TERSA model record: $charge_fc fC" $text $bench {} {} \
        [list ".param cdet=[format %g $cdet] qin=${charge_fc}f" ".include [file join $run model_card.spice]"]]
    return $folder
}

proc records::linearity {folder corner} {
    variable charges_fc
    variable transistor_charges_fc
    variable reference_fc
    set run [model_run $folder $corner]
    set jobs {}
    foreach charge $charges_fc {
        lappend jobs [list [model_peak $run [file join $folder linearity $corner q$charge] $charge] model_pulse.spice]
    }
    bins::run_all $jobs
    set peaks [dict create]
    set times [dict create]
    foreach charge $charges_fc {
        lassign [model::pulse_peak [file join $folder linearity $corner q$charge model_pulse.txt]] peak at
        dict set peaks $charge [expr {1e3 * $peak}]
        dict set times $charge [expr {1e9 * $at}]
    }
    if {![dict exists $peaks $reference_fc]} {
        error "the sweep has no $reference_fc fC point"
    }
    set reference [expr {[dict get $peaks $reference_fc] / $reference_fc}]
    set measured [transistor_peaks $folder $corner $transistor_charges_fc]
    set transistor_reference [expr {[dict get $measured $reference_fc] / $reference_fc}]

    set text "corner\tcharge_fc\tmodel_mv\tmodel_tpeak_ns\tmodel_gain_mv_fc\tmodel_error_pct\ttransistor_mv\ttransistor_gain_mv_fc\ttransistor_error_pct\n"
    foreach charge $charges_fc {
        set peak [dict get $peaks $charge]
        set gain [expr {$peak / $charge}]
        set row [list $corner $charge [format %.3f $peak] [format %.2f [dict get $times $charge]] [format %.4f $gain] [format %.3f [expr {100.0 * ($gain / $reference - 1.0)}]]]
        if {$charge in $transistor_charges_fc} {
            set peak_mv [dict get $measured $charge]
            set measured_gain [expr {$peak_mv / $charge}]
            lappend row [format %.3f $peak_mv] [format %.4f $measured_gain] \
                [format %.3f [expr {100.0 * ($measured_gain / $transistor_reference - 1.0)}]]
        } else {
            lappend row - - -
        }
        append text "[join $row \t]\n"
    }
    bins::spill [file join $folder linearity_$corner.tsv] $text
    puts -nonewline $text
}

# Hit times and charges: exponential gaps at the mean rate, charges above a floor with an
# exponential tail, cut at the top of the sweep.
proc records::hit_train {} {
    variable hits
    variable rate_hz
    variable charge_floor_fc
    variable charge_tail_fc
    variable charge_top_fc
    variable seed
    expr {srand($seed)}
    set time 200e-9
    set train {}
    for {set i 0} {$i < $hits} {incr i} {
        set time [expr {$time - log(1.0 - rand()) / $rate_hz}]
        set charge [expr {min($charge_top_fc, $charge_floor_fc - $charge_tail_fc * log(1.0 - rand()))}]
        lappend train [list $time $charge]
    }
    return $train
}

# Peak and peaking time of a lone hit of any charge, from the sweep by linear interpolation.
proc records::lone_hit {sweep charge} {
    set previous {}
    foreach point $sweep {
        lassign $point q peak at
        if {$charge <= $q} {
            if {$previous eq {}} {
                return [list [expr {$peak * $charge / $q}] $at]
            }
            lassign $previous q0 p0 t0
            set share [expr {($charge - $q0) / ($q - $q0)}]
            return [list [expr {$p0 + ($peak - $p0) * $share}] [expr {$t0 + ($at - $t0) * $share}]]
        }
        set previous $point
    }
    error "a charge of $charge fC is beyond the sweep"
}

proc records::pileup {folder corner} {
    variable hits
    variable rate_hz
    variable isolated_ns
    set run [model_run $folder $corner]
    set sweep_file [file join $folder linearity_$corner.tsv]
    if {![file readable $sweep_file]} {
        error "no linearity sweep at $corner: run it first"
    }
    set sweep {}
    foreach line [lrange [split [string trim [bins::slurp $sweep_file]] "\n"] 1 end] {
        lappend sweep [list [lindex $line 1] [lindex $line 2] [lindex $line 3]]
    }
    set bench [file join $model::root bench]
    set cdet [model::deck_parameter [bins::slurp [file join $bench pulse.spice]] cdet]
    set train [hit_train]
    set stop [expr {[lindex $train end 0] + 500e-9}]

    set point [file join $folder pileup $corner]
    file mkdir $point
    file copy -force [file join $run tersa_channel.osdi] $point
    set lines [list "* TERSA model record: $hits hits at [format %g [expr {$rate_hz / 1e6}]] MHz" \
        ".include [file join $run model_card.spice]" \
        "cdet in 0 [format %g $cdet]" \
        "nchannel in outp outn tersa_model" \
        "cloadp outp 0 2p" "cloadn outn 0 2p"]
    set index 0
    foreach hit $train {
        lassign $hit time charge
        lappend lines [format "ihit%d 0 in pulse(0 %.6g %.6g 0.1n 0.1n 0.9n 1)" $index [expr {$charge * 1e-15 / 1e-9}] $time]
        incr index
    }
    lappend lines ".control" "pre_osdi tersa_channel.osdi" "set wr_singlescale" "set wr_vecnames" \
        [format "tran 0.05n %.6g 0 0.1n" $stop] "let outd = v(outp) - v(outn)" "wrdata pileup.txt outd" ".endc" ".end"
    bins::spill [file join $point pileup.spice] "[join $lines "\n"]\n"
    bins::run_all [list [list $point pileup.spice]]

    set table [measure::read_table [file join $point pileup.txt]]
    set time [measure::column $table time]
    set out [measure::column $table outd]
    set quiet [measure::mean $time $out 100e-9 [expr {[lindex $train 0 0] - 10e-9}]]

    # Each hit is read where a lone hit of its charge peaks, as a peak-sampling readout would.
    set text "hit\ttime_us\tcharge_fc\tgap_ns\tnext_ns\ttpeak_ns\tamplitude_mv\tlone_mv\terror_pct\tbaseline_mv\n"
    set previous {}
    set errors {}
    set isolated_errors {}
    set shifts {}
    set isolated_shifts {}
    set close 0
    set index 0
    foreach hit $train next [lrange $train 1 end] {
        lassign $hit at charge
        set gap [expr {$previous eq {} ? 1e6 : 1e9 * ($at - $previous)}]
        set after [expr {$next eq {} ? 1e6 : 1e9 * ([lindex $next 0] - $at)}]
        if {$gap < 50} {
            incr close
        }
        lassign [lone_hit $sweep $charge] lone tpeak
        set baseline [expr {1e3 * ([measure::mean $time $out [expr {$at - 3e-9}] [expr {$at - 1e-9}]] - $quiet)}]
        set sample [expr {$at + 1e-9 * $tpeak}]
        set amplitude [expr {1e3 * ([measure::mean $time $out [expr {$sample - 0.05e-9}] [expr {$sample + 0.05e-9}]] - $quiet)}]
        set error [expr {100.0 * ($amplitude / $lone - 1.0)}]
        lappend errors $error
        lappend shifts $baseline
        if {$gap >= $isolated_ns && $after >= $isolated_ns} {
            lappend isolated_errors $error
            lappend isolated_shifts $baseline
        }
        set gap_text [expr {$previous eq {} ? "-" : [format %.1f $gap]}]
        set after_text [expr {$next eq {} ? "-" : [format %.1f $after]}]
        append text [format "%d\t%.4f\t%.3f\t%s\t%s\t%.2f\t%.3f\t%.3f\t%.3f\t%.4f\n" $index [expr {1e6 * $at}] $charge \
            $gap_text $after_text $tpeak $amplitude $lone $error $baseline]
        set previous $at
        incr index
    }
    bins::spill [file join $folder pileup_$corner.tsv] $text

    measure::say hits [llength $train]
    measure::say span_us [expr {1e6 * ([lindex $train end 0] - [lindex $train 0 0])}]
    measure::say hits_within_50ns $close
    measure::say hits_isolated [llength $isolated_errors]
    measure::say error_rms_pct [rms $errors]
    measure::say error_worst_pct [worst $errors]
    measure::say error_isolated_rms_pct [rms $isolated_errors]
    measure::say error_isolated_worst_pct [worst $isolated_errors]
    measure::say baseline_isolated_mean_mv [expr {[tcl::mathop::+ {*}$isolated_shifts] / [llength $isolated_shifts]}]
    measure::say baseline_isolated_worst_mv [worst $isolated_shifts]
    measure::say baseline_worst_mv [worst $shifts]
}

proc records::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc records::worst {values} {
    set result 0.0
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# The records run ngspice outside signoff, so they bring their start-up file: the kit's models need
# HSPICE compatibility, and their parameter checks stop a run at ss and -20 C on a negative Pclm.
proc records::startup_file {folder} {
    set init [file join $folder spiceinit]
    file mkdir $init
    bins::spill [file join $init .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
    set ::env(SPICE_USERINIT_DIR) $init
}

if {[info script] eq $argv0} {
    lassign $argv record folder corner
    if {$record ni {linearity pileup} || $folder eq {} || $corner eq {}} {
        puts stderr "usage: records.tcl linearity|pileup FOLDER CORNER"
        exit 1
    }
    if {[catch {
        records::startup_file [file normalize $folder]
        records::$record [file normalize $folder] $corner
    } message]} {
        puts stderr "records: $message"
        exit 1
    }
}
