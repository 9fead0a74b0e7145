#!/usr/bin/env tclsh
# TERSA model bench: block benches on transistors give the model's parameters, then both pulses

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    variable bins {0 1 2 3 4}

    # The pulse's band, where the lowpass blocks are fitted: above the bias filters' and OUTR's
    # corners, below the poles that a 10 ns pulse never sees.
    variable band {2e6 100e6}

    # OUTR's own band, below the signal band
    variable reference_band {10e3 3e6}

    # quantities of the model for each bin, in the order of the card
    # sharpness of a stage's soft limit, tried in turn
    variable sharpness {1 1.5 2 2.5 3 3.5 4 5 6 8}

    variable scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}

    variable quantities {a0 f_a q_a g3 c_in k r_f pole_f kick pole_r g_sh f_sh q_sh lim_sh n_sh
        g_ob pole_ob lim_ob n_ob}
}

source [file join $model::root bench bins.tcl]

# complex arithmetic on {re im}

proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero response"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::response {table name} {
    set re [measure::column $table $name.re]
    set im [measure::column $table $name.im]
    return [lmap x $re y $im {list $x $y}]
}

proc model::ratio {table numerator denominator} {
    return [lmap a [response $table $numerator] b [response $table $denominator] {divide $a $b}]
}

# Points of a response inside a band, as {omega inverse}, with at least three of them.
proc model::inverse_points {frequency response band} {
    variable pi
    lassign $band low high
    set points {}
    foreach f $frequency h $response {
        if {$f < $low || $f > $high} continue
        lappend points [list [expr {2 * $pi * $f}] [divide {1 0} $h]]
    }
    if {[llength $points] < 3} {
        error "fewer than three points from [format %.3g $low] to [format %.3g $high] Hz"
    }
    return $points
}

# fits

# A pole pair: 1/H = a + j b w - c w^2, so the real part is a line in w^2 and the imaginary part
# is proportional to w. Returns {gain f0 Q}, f0 in Hz, for H = gain / (1 + s/(w0 Q) + s^2/w0^2).
proc model::fit_lowpass2 {frequency response band} {
    variable pi
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set sww 0.0
    set swi 0.0
    foreach point [inverse_points $frequency $response $band] {
        lassign $point w inverse
        lassign $inverse re im
        set x [expr {$w * $w}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $re}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $re}]
        set sww [expr {$sww + $w * $w}]
        set swi [expr {$swi + $w * $im}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $slope * $sx) / $n}]
    set b [expr {$swi / $sww / $a}]
    set c [expr {-$slope / $a}]
    if {$b <= 0 || $c <= 0} {
        error "the response has no pole pair in the band (1 + [format %.3g $b] s + [format %.3g $c] s^2)"
    }
    return [list [expr {1.0 / $a}] [expr {1.0 / (2 * $pi * sqrt($c))}] [expr {sqrt($c) / $b}]]
}

# One pole: 1/H = a + j b w. Returns {gain pole} in Hz.
proc model::fit_lowpass1 {frequency response band} {
    variable pi
    set n 0
    set sre 0.0
    set sww 0.0
    set swi 0.0
    foreach point [inverse_points $frequency $response $band] {
        lassign $point w inverse
        lassign $inverse re im
        incr n
        set sre [expr {$sre + $re}]
        set sww [expr {$sww + $w * $w}]
        set swi [expr {$swi + $w * $im}]
    }
    set a [expr {$sre / $n}]
    set b [expr {$swi / $sww / $a}]
    if {$b <= 0} {
        error "the response has no pole in the band"
    }
    return [list [expr {1.0 / $a}] [expr {1.0 / (2 * $pi * $b)}]]
}

# One zero at DC and one pole: H = g s t / (1 + s t), so 1/H = 1/g - j / (g w t).
# Returns {gain corner} in Hz.
proc model::fit_highpass1 {frequency response band} {
    variable pi
    set n 0
    set sre 0.0
    set sim 0.0
    foreach point [inverse_points $frequency $response $band] {
        lassign $point w inverse
        lassign $inverse re im
        incr n
        set sre [expr {$sre + $re}]
        set sim [expr {$sim - $im * $w}]
    }
    set a [expr {$sre / $n}]
    set b [expr {$sim / $n / $a}]
    if {$b <= 0} {
        error "the response has no corner in the band"
    }
    return [list [expr {1.0 / $a}] [expr {$b / (2 * $pi)}]]
}

# Capacitance of an admittance in a band: Y = G + j w C, C = sum(w Im Y) / sum(w^2).
proc model::fit_capacitance {frequency admittance band} {
    variable pi
    lassign $band low high
    set sww 0.0
    set swi 0.0
    set n 0
    foreach f $frequency y $admittance {
        if {$f < $low || $f > $high} continue
        set w [expr {2 * $pi * $f}]
        set sww [expr {$sww + $w * $w}]
        set swi [expr {$swi + $w * [lindex $y 1]}]
        incr n
    }
    if {$n < 3} {
        error "fewer than three points for the input capacitance"
    }
    return [expr {$swi / $sww}]
}

# Soft limit of a stage, y = g x / (1 + |g x / L|^n)^(1/n), from a DC sweep that starts at the
# operating point: g is the slope of the first step, and L and n are fitted in least squares.
# Returns {L n}; a stage that stays linear over the sweep gets L at 1000 times its largest output.
proc model::fit_limit {x y} {
    variable sharpness
    if {[llength $x] < 4 || [llength $x] != [llength $y]} {
        error "a DC sweep of [llength $x] points"
    }
    set dx [lmap a [lrange $x 1 end] {expr {$a - [lindex $x 0]}}]
    set dy [lmap b [lrange $y 1 end] {expr {$b - [lindex $y 0]}}]
    set gain [expr {[lindex $dy 0] / [lindex $dx 0]}]
    set top 0.0
    foreach b $dy {
        if {$b * [lindex $dy 0] <= 0} {
            error "the DC sweep turns back"
        }
        set top [expr {max($top, abs($b))}]
    }
    set best {}
    foreach n $sharpness {
        # golden-section search on log L
        set low [expr {log(0.3 * $top)}]
        set high [expr {log(1000.0 * $top)}]
        set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        set fa [limit_error $dx $dy $gain [expr {exp($a)}] $n]
        set fb [limit_error $dx $dy $gain [expr {exp($b)}] $n]
        for {set i 0} {$i < 60} {incr i} {
            if {$fa < $fb} {
                lassign [list $b $a $fa] high b fb
                set a [expr {$high - $ratio * ($high - $low)}]
                set fa [limit_error $dx $dy $gain [expr {exp($a)}] $n]
            } else {
                lassign [list $a $b $fb] low a fa
                set b [expr {$low + $ratio * ($high - $low)}]
                set fb [limit_error $dx $dy $gain [expr {exp($b)}] $n]
            }
        }
        set limit [expr {exp(($low + $high) / 2.0)}]
        set residual [limit_error $dx $dy $gain $limit $n]
        if {$best eq {} || $residual < [lindex $best 2]} {
            set best [list $limit $n $residual]
        }
    }
    return [lrange $best 0 1]
}

proc model::limit_error {dx dy gain limit n} {
    set sum 0.0
    foreach a $dx b $dy {
        set linear [expr {$gain * $a}]
        set sum [expr {$sum + ($b - $linear / (1.0 + (abs($linear) / $limit) ** $n) ** (1.0 / $n)) ** 2}]
    }
    return $sum
}

# An inverting stage has a gain near -1 times its magnitude at the bottom of its band.
proc model::inverting {name gain} {
    if {$gain >= 0} {
        error "$name does not invert ([format %.4g $gain])"
    }
    return [expr {-$gain}]
}

# block parameters

# The parameters of one bin from its two AC tables: the detector current driving the closed
# loop, and 1 V in the loop break with no detector current.
proc model::block_parameters {current break sweep cdet} {
    variable band
    variable reference_band
    set frequency [measure::column $current frequency]

    # tap ratio: with 1 V in the break and no current in R_F, the tap sits 1 V above IN
    set vin [lindex [measure::column $break vin.re] 0]
    set vf [lindex [measure::column $break vf.re] 0]
    set vr [lindex [measure::column $break vr.re] 0]
    set k [expr {(1.0 + $vin - $vr) / $vf}]

    # R_F with the tap's own resistance, from the low-frequency feedback current
    set vin [lindex [measure::column $current vin.re] 0]
    set vf [lindex [measure::column $current vf.re] 0]
    set vr [lindex [measure::column $current vr.re] 0]
    set ifb [lindex [measure::column $current ifb.re] 0]
    set r_f [expr {($vr + $k * $vf - $vin) / $ifb}]

    # the feedback network's pole: the feedback current against the tap's own voltage over R_F
    set network {}
    foreach i [response $current ifb] r [response $current vr] f [response $current vf] v [response $current vin] {
        set drive [list [expr {([lindex $r 0] + $k * [lindex $f 0] - [lindex $v 0]) / $r_f}] \
            [expr {([lindex $r 1] + $k * [lindex $f 1] - [lindex $v 1]) / $r_f}]]
        lappend network [divide $i $drive]
    }
    lassign [fit_lowpass1 $frequency $network $band] network_gain pole_f

    # input capacitance: the detector current less the feedback current charges C_det and C_in
    set charging {}
    foreach i [response $current ifb] v [response $current vin] {
        lappend charging [divide [list [expr {1.0 + [lindex $i 0]}] [lindex $i 1]] $v]
    }
    set c_in [expr {[fit_capacitance $frequency $charging $band] - $cdet}]

    lassign [fit_lowpass2 $frequency [ratio $current vc vin] $band] a0 f_a q_a
    lassign [fit_lowpass1 $frequency [ratio $current vo vc] $band] g3
    lassign [fit_lowpass2 $frequency [ratio $current vsh vm] $band] g_sh f_sh q_sh
    lassign [fit_lowpass1 $frequency [ratio $current vout vsh] $band] g_ob pole_ob

    # OUTR as a share of OUTM
    set reference [lmap m [ratio $current vm vo] {list [expr {1.0 - [lindex $m 0]}] [expr {-[lindex $m 1]}]}]
    lassign [fit_highpass1 $frequency $reference $reference_band] kick pole_r

    # large-signal limits from the DC sweep
    lassign [fit_limit [measure::column $sweep vm] [measure::column $sweep vsh]] lim_sh n_sh
    lassign [fit_limit [measure::column $sweep vsh] [measure::column $sweep vout]] lim_ob n_ob

    foreach name {r_f c_in g3 g_ob kick} {
        if {[set $name] <= 0} {
            error "$name comes out at [format %.4g [set $name]]"
        }
    }
    return [dict create a0 [inverting "the preamp" $a0] f_a $f_a q_a $q_a g3 $g3 \
        c_in $c_in k $k r_f $r_f pole_f $pole_f kick $kick pole_r $pole_r \
        g_sh [inverting "the shaper" $g_sh] f_sh $f_sh q_sh $q_sh lim_sh $lim_sh n_sh $n_sh \
        g_ob $g_ob pole_ob $pole_ob lim_ob $lim_ob n_ob $n_ob]
}

# The model card: the parameters of every bin fitted, the bin chosen, and the DC levels.
proc model::card {name bin levels parameters} {
    variable quantities
    if {![dict exists $parameters $bin]} {
        error "no parameters for bin $bin"
    }
    set lines [list [format ".model %s tersa_channel bin=%d in_dc=%.6g out_cm=%.6g" \
        $name $bin [dict get $levels in_dc_v] [dict get $levels out_cm_v]]]
    foreach b [lsort -integer [dict keys $parameters]] {
        set line "+"
        foreach quantity $quantities {
            append line [format " %s_%d=%.6g" $quantity $b [dict get $parameters $b $quantity]]
        }
        lappend lines $line
    }
    return "[join $lines "\n"]\n"
}

# decks

# A bench deck for the run folder: its own title, the header and cells, then the deck with its
# includes made absolute and any lines added after the title.
proc model::deck {title text bench header netlist {lines {}}} {
    set result [list "* $title"]
    if {$header ne {}} {
        lappend result ".include $header" ".include $netlist"
    }
    lappend result {*}$lines
    foreach line [lrange [split [string trimright $text] "\n"] 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $bench $path]]"
        }
        lappend result $line
    }
    return "[join $result "\n"]\n"
}

# A value of the deck's own .param line, in SPICE's units.
proc model::deck_parameter {text name} {
    variable scales
    set found [regexp -all -inline -line -nocase "^\\.param\\s.*\\m$name=(\[-+0-9.eE\]+)(\[a-z\]*)" $text]
    if {[llength $found] != 3} {
        error "the deck sets $name [expr {[llength $found] / 3}] times, not once"
    }
    lassign $found -> value suffix
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "$name has the unit '$suffix'"
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

proc model::compile {source target} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf not found"
    }
    if {[catch {exec openvaf $source -o $target 2>@1} output] || ![file exists $target]} {
        error "openvaf failed on $source: [string trim $output]"
    }
}

proc model::pulse_peak {path} {
    set shape [measure::pulse_figures [measure::read_table $path] $measure::t0]
    return [list [dict get $shape peak] [dict get $shape tpeak]]
}

# bench

proc model::main {} {
    variable root
    variable bins
    set folder [bins::run_folder]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set bench [file join $root bench]
    set pulse_deck [bins::slurp [file join $bench pulse.spice]]
    set cdet [deck_parameter $pulse_deck cdet]
    set charge [deck_parameter $pulse_deck qin]
    set charge_fc [expr {$charge * 1e15}]

    set library [file join $folder tersa_channel.osdi]
    compile [file join $root model tersa_channel.va] $library

    # the channel's own pulse on transistors, which gives the corner's bin
    set channel [file join $folder channel]
    file mkdir $channel
    bins::spill [file join $channel pulse.spice] [bins::point_deck "TERSA model bench: the channel's pulse" \
        $pulse_deck $bench $header $netlist]
    bins::run_all [list [list $channel pulse.spice]]
    set corner_bin [dict get [bins::log_values [bins::slurp [file join $channel run.log]] trim_bin] trim_bin]
    set corner_bin [expr {round($corner_bin)}]
    if {$corner_bin ni $bins} {
        error "the channel's pulse ran at bin $corner_bin"
    }

    # block benches at the two bins that the model's pulses use: the corner's and bin 2
    set fitted [lsort -integer -unique [list $corner_bin 2]]
    set jobs {}
    set blocks [bins::slurp [file join $bench model_blocks.spice]]
    foreach bin $fitted {
        set point [file join $folder bin$bin]
        file mkdir $point
        bins::spill [file join $point blocks.spice] [deck "TERSA model bench: blocks at bin $bin" \
            $blocks $bench $header $netlist [list ".param bin=$bin" ".param cdet=[format %g $cdet]"]]
        lappend jobs [list $point blocks.spice]
    }
    bins::run_all $jobs

    set parameters [dict create]
    set levels [dict create]
    foreach bin $fitted {
        set point [file join $folder bin$bin]
        dict set levels $bin [bins::log_values [bins::slurp [file join $point run.log]] {in_dc_v out_cm_v}]
        dict set parameters $bin [block_parameters [measure::read_table [file join $point model_current.txt]] \
            [measure::read_table [file join $point model_break.txt]] \
            [measure::read_table [file join $point model_dc.txt]] $cdet]
    }
    set transistors [measure::pulse_run $channel]

    # the model's pulses at the corner's bin and at bin 2
    set pulse [bins::slurp [file join $bench model_pulse.spice]]
    set jobs {}
    foreach {name bin} [list trimmed $corner_bin untrimmed 2] {
        set point [file join $folder model_$name]
        file mkdir $point
        file copy -force $library [file join $point tersa_channel.osdi]
        bins::spill [file join $point model_card.spice] [card tersa_model $bin [dict get $levels $corner_bin] $parameters]
        bins::spill [file join $point model_pulse.spice] [deck "TERSA model bench: the model's pulse at bin $bin" \
            $pulse $bench {} {} [list ".param cdet=[format %g $cdet] qin=[format %g $charge]" \
            ".include [file join $point model_card.spice]"]]
        lappend jobs [list $point model_pulse.spice]
    }
    bins::run_all $jobs
    lassign [pulse_peak [file join $folder model_trimmed model_pulse.txt]] peak tpeak
    lassign [pulse_peak [file join $folder model_untrimmed model_pulse.txt]] peak_untrimmed

    # figures
    set channel_mv [dict get $transistors peak_mv]
    set channel_untrimmed_mv [expr {$charge_fc * [dict get $transistors gain_untrimmed_mv_fc]}]
    measure::say bin $corner_bin
    measure::say peak_mv [expr {1e3 * $peak}]
    measure::say channel_peak_mv $channel_mv
    measure::say peak_error_pct [expr {100.0 * abs(1e3 * $peak / $channel_mv - 1.0)}]
    measure::say peak_error_untrimmed_pct [expr {100.0 * abs(1e3 * $peak_untrimmed / $channel_untrimmed_mv - 1.0)}]
    measure::say gain_mv_fc [expr {1e3 * $peak / $charge_fc}]
    measure::say tpeak_ns [expr {1e9 * $tpeak}]
    set own [dict get $parameters $corner_bin]
    measure::say a0 [dict get $own a0]
    measure::say f_a_mhz [expr {[dict get $own f_a] / 1e6}]
    measure::say q_a [dict get $own q_a]
    measure::say r_f_over_k_kohm [expr {[dict get $own r_f] / [dict get $own k] / 1e3}]
    measure::say c_in_pf [expr {1e12 * [dict get $own c_in]}]
    measure::say shaper_gain [dict get $own g_sh]
    measure::say f_sh_mhz [expr {[dict get $own f_sh] / 1e6}]
    measure::say q_sh [dict get $own q_sh]
    measure::say kick [dict get $own kick]
}

if {[info script] eq $argv0} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
