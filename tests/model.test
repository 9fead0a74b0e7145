# Known-answer tests of the model bench's fits: tclsh tests/model.test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/bench/model.tcl

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# 20 points a decade from 1 kHz to 1 GHz, as the block deck writes them
set frequency {}
for {set i 0} {$i <= 120} {incr i} {
    lappend frequency [expr {1e3 * 10 ** ($i / 20.0)}]
}
set pi [expr {acos(-1)}]

proc pair_response {gain f0 q} {
    set out {}
    foreach f $::frequency {
        set x [expr {$f / $f0}]
        lappend out [model::divide [list $gain 0] [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]]
    }
    return $out
}

proc pole_response {gain pole} {
    lmap f $::frequency {model::divide [list $gain 0] [list 1.0 [expr {$f / $pole}]]}
}

proc highpass_response {gain corner} {
    lmap f $::frequency {
        set x [expr {$f / $corner}]
        model::divide [list 0 [expr {$gain * $x}]] [list 1.0 $x]
    }
}

# fits

test pair-real {two real poles at 68 and 280 MHz, inverting} -body {
    set f0 [expr {sqrt(68e6 * 280e6)}]
    set q [expr {$f0 / (68e6 + 280e6)}]
    lassign [model::fit_lowpass2 $frequency [pair_response -210 $f0 $q] {2e6 100e6}] gain f q_fit
    list [near $gain -210] [near $f $f0] [near $q_fit $q]
} -result {1 1 1}

test pair-complex {a pole pair with Q above one half} -body {
    lassign [model::fit_lowpass2 $frequency [pair_response 6.4 160e6 0.58] {2e6 100e6}] gain f q
    list [near $gain 6.4] [near $f 160e6] [near $q 0.58]
} -result {1 1 1}

test pair-flat {a flat response has no pole pair} -body {
    model::fit_lowpass2 $frequency [pole_response 2.0 1e15] {2e6 100e6}
} -returnCodes error -match glob -result {the response has no pole pair in the band*}

test pole {one pole at 530 MHz} -body {
    lassign [model::fit_lowpass1 $frequency [pole_response 0.971 530e6] {2e6 100e6}] gain pole
    list [near $gain 0.971] [near $pole 530e6]
} -result {1 1}

test highpass {OUTR's share of OUTM above a 380 kHz corner} -body {
    lassign [model::fit_highpass1 $frequency [highpass_response 0.17 380e3] {10e3 3e6}] gain corner
    list [near $gain 0.17] [near $corner 380e3]
} -result {1 1}

test capacitance {29.6 pF and a small conductance} -body {
    set admittance [lmap f $frequency {list 1e-9 [expr {2 * $pi * $f * 29.6e-12}]}]
    near [model::fit_capacitance $frequency $admittance {2e6 100e6}] 29.6e-12
} -result 1

test band-empty {a band with fewer than three points} -body {
    model::fit_lowpass1 $frequency [pole_response 1.0 1e9] {2.0e6 2.2e6}
} -returnCodes error -match glob -result {fewer than three points*}

# large-signal limit

proc limited {gain limit n} {
    set x {}
    set y {}
    for {set i 0} {$i <= 30} {incr i} {
        set input [expr {-0.3 + 0.01 * $i}]
        set linear [expr {$gain * (0.01 * $i)}]
        lappend x $input
        lappend y [expr {0.2 - $linear / (1.0 + (abs($linear) / $limit) ** $n) ** (1.0 / $n)}]
    }
    return [list $x $y]
}

test limit {a soft limit of 0.92 V with sharpness 4, inverting, from an offset operating point} -body {
    lassign [limited 6.4 0.92 4] x y
    lassign [model::fit_limit $x $y] limit n
    list [near $limit 0.92 1e-3] $n
} -result {1 4}

test limit-linear {a linear stage gets a limit far above its swing} -body {
    set x [lmap i {0 1 2 3 4 5} {expr {0.1 * $i}}]
    set y [lmap v $x {expr {0.97 * $v}}]
    lassign [model::fit_limit $x $y] limit
    expr {$limit > 300 * 0.97 * 0.5}
} -result 1

test limit-turns {a sweep that turns back is refused} -body {
    model::fit_limit {0 1 2 3 4} {0 1 2 1 -1}
} -returnCodes error -result {the DC sweep turns back}

test inverting {the preamp must invert} -body {
    model::inverting "the preamp" 210
} -returnCodes error -result {the preamp does not invert (210)}

# decks and cards

test deck-parameter {cdet and qin from the pulse deck's own line} -body {
    set text "* title\n.param cdet=20p qin=4f t0=100n\nvdd vdd 0 {vdd}\n"
    list [near [model::deck_parameter $text cdet] 20e-12] [near [model::deck_parameter $text qin] 4e-15] \
        [near [model::deck_parameter $text t0] 100e-9]
} -result {1 1 1}

test deck-parameter-missing {a parameter the deck does not set} -body {
    model::deck_parameter "* title\n.param t0=100n\n" cdet
} -returnCodes error -result {the deck sets cdet 0 times, not once}

test card {every bin's parameters on one card} -body {
    set one [dict create]
    foreach quantity $model::quantities {
        dict set one $quantity 1.5
    }
    set parameters [dict create]
    foreach bin $model::bins {
        dict set parameters $bin $one
    }
    set text [model::card tersa_model 3 {in_dc_v 0.67 out_cm_v 1.33} $parameters]
    set lines [split [string trim $text] "\n"]
    list [lindex $lines 0] [llength $lines] [regexp -all {=1\.5\M} $text]
} -result [list {.model tersa_model tersa_channel bin=3 in_dc=0.67 out_cm=1.33} 6 [expr {5 * [llength $model::quantities]}]]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
