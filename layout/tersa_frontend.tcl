# tersa_frontend: preamp and reference preamp, drawn from the kit's device generators

# ports of the top cell
set ports {VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS}

# Nets of the reference preamp carry an r in front (rIN is its M1 gate), those of the
# preamp keep their schematic names. The bias lines keep their port names inside the
# block: IBM is the preamps' VBM, IBN their VBN and ICAS their VCAS.

# Currents are in mA: the tt operating point of the schematic (bias as in the block's
# DC bench, bin 2) plus 25%. Every rail, strap, track and cut count is drawn for them.
set margin 1.25

# transistors: name kind w l nf drain gate source body mA
# (w is the total width, as in the schematic)
set sources {
    rMP   pfet   20    1     2   rC     IMP    VDD   VDD   0.03
    pMP   pfet   80    1     8   C      VMPF   VDD   VDD   0.12
}
# the current sources' diode, placed beside the preamp's
set source_diode {MDP pfet 10 1 1 IMP IMP VDD VDD 0.016}
# the preamp's cascode, over the centre of the input pair on the D1 strap
set cascode {pM2 nfet 80 0.5 8 C VCASF D1 VSS 0.12}
set cascodes {
    rM2   nfet   20    0.5   2   rC     ICAS   rD1   VSS   0.03
    MDC1  nlvt   8     1     1   ICAS   ICAS   NC    VSS   0.01
    MDC2  nlvt   8     1     1   NC     NC     VSS   VSS   0.01
}
set sinks {
    pM4   nfet   72    1     8   OUTM   IBN    VSS   VSS   0.38
    rM4   nfet   18    1     2   VREF   VBNF   VSS   VSS   0.095
    MDN   nfet   4     1     1   IBN    IBN    VSS   VSS   0.02
}
set followers {
    pM3   nlvt   200   0.3   20  VDD    C      OUTM  OUTM  0.38
    rM3   nlvt   50    0.3   5   VDD    rC     VREF  VREF  0.095
}
set tap_switches {
    rST0  nfet   1     0.15  1   VREF  TB0    RFBO  VSS   0
    rST1A nfet   2     0.15  1   VREF  T0     rN1   VSS   0
    rST1B nfet   2     0.15  1   rN1   TB1    RFBO  VSS   0
    rST2A nfet   2     0.15  1   VREF  T1     rN2   VSS   0
    rST2B nfet   2     0.15  1   rN2   TB2    RFBO  VSS   0
    rST3A nfet   2     0.15  1   VREF  T2     rN3   VSS   0
    rST3B nfet   2     0.15  1   rN3   TB3    RFBO  VSS   0
    rST4  nfet   1     0.15  1   VREF  T3     RFBO  VSS   0
    pST4  nfet   4     0.15  1   A4    T3     FBO   VSS   0
    pST3B nfet   8     0.15  1   N3    TB3    FBO   VSS   0
    pST3A nfet   8     0.15  1   A3    T2     N3    VSS   0
    pST2B nfet   8     0.15  1   N2    TB2    FBO   VSS   0
    pST2A nfet   8     0.15  1   A2    T1     N2    VSS   0
    pST1B nfet   8     0.15  1   N1    TB1    FBO   VSS   0
    pST1A nfet   8     0.15  1   A1    T0     N1    VSS   0
    pST0  nfet   4     0.15  1   A0    TB0    FBO   VSS   0
}

# node-C bank: switch name w l, cap name side, bottom-plate net, gate
set bank {
    pSC0  2  0.15  pCB0  5.29  CB0  TB0
    pSC1  2  0.15  pCB1  4.12  CB1  TB1
    pSC2  2  0.15  pCB2  3.94  CB2  TB2
    pSC3  2  0.15  pCB3  4.15  CB3  TB3
}

# input pair: two rows of 10 um fingers of L = 0.5 um in drain-sharing pairs, a dummy
# finger at each end of a row; every gate is contacted at both ends. Both rows have the
# same pattern, so each device has half of its fingers in each row about one centre.
set pair_finger {w 10 l 0.5}
set pair_rows 2
set pair_segments 5
set pair_pattern {A A B A A  A A B A A  A A B A A  A A B A A  A A B A A  A A B A A  A A B A A
                  A A B A A  A A B A A  A A B A A  A A B A A  A A B A A  A A B A A}
set pair_nets {A {D1 IN} B {rD1 rIN}}
set pair_mA {A 3.03 B 0.76}

# bleed row: two halves of drain-sharing finger pairs with a dummy at each end, and the
# line's diode as one finger between them
set bleed_finger {w 14 l 2}
set bleed_half {A A B A A  A A B A A  A A B A A}
set bleed_nets {A {D1 VBMF} B {rD1 IBM}}
set bleed_mA {A 2.91 B 0.73 diode 0.06}
set bleed_gap 1.0

# matched resistor array, left to right: name l top bottom (w = 1.41 for every strip)
# Neighbours with one net on the same end are joined there directly. The reference R_F
# is four strips in series through rF1 to rF3, which never leave the array.
set matched {
    dummyL  97.75  VSS   VSS
    pRA0    43.1   A0    VREF
    pRA1    3.39   A0    A1
    pRA2    1.92   A2    A1
    pRA3    1.92   A2    A3
    pRA4    2.87   A4    A3
    pRA5    26.3   A4    OUTM
    pRF     111.3  IN    FBI
    rRFd    97.75  rIN   rF3
    rRFc    97.75  rF2   rF3
    rRFb    97.75  rF2   rF1
    rRFa    97.75  RFBI  rF1
    dummyR  97.75  VSS   VSS
}
set local_nets {rF1 rF2 rF3}

# other resistors: name l strips first-end second-end mA
set load_resistors {
    pRC   24      2  VDD   C     0.1
    rRC   103     8  VDD   rC    0.025
}
set filters {
    pRFP  433     5  IBM   VBMF  0
    pRFC  433     5  ICAS  VCASF 0
    pRFM  433     5  IMP   VMPF  0
    rRFN  433     5  IBN   VBNF  0
    rRO   433     5  VREF  OUTR  0
}

# MIM caps: name unit-side nx ny top bottom
set caps_low {
    pCFP  23.44   3  3  VBMF   VDD
    pCFC  15.68   2  2  VCASF  VSS
    pCFM  15.68   2  2  VMPF   VDD
    rCFN  15.68   2  2  VBNF   VSS
}
set caps_up {
    rCO   19.23   2  2  OUTR   VSS
    rCM   24      1  1  rC     rIN
    pCC   5.0     1  1  C      VSS
}

# channel tracks from the top: nets of the upper band only, nets of both bands, nets of
# the lower band only. Supplies and the bank's gates have a track on each side, joined
# at the ends. A group shares one track where its pieces do not overlap, and a net named
# twice gets a track two pitches wide.
set channel {
    VDD@up VDD@up VSS@up VSS@up TB0@up TB1@up TB2@up TB3@up {CB0 CB1 CB2 CB3}
    IBM VBMF VBMF D1 D1 rD1 C rC rIN
    VCASF ICAS VMPF IMP VBNF OUTR T0 T1 T2 T3 FBI RFBI FBO RFBO {N1 N2 N3 rN1 rN2 rN3}
    A4 A3 A2 A1 A0 OUTM OUTM OUTM OUTM VREF IBN NC TB0@low TB1@low TB2@low TB3@low
    VDD@low VDD@low VSS@low VSS@low
}
set supplies {VDD VSS}
set split_nets {VDD VSS TB0 TB1 TB2 TB3}

# DC current along a track, the largest piece of it
set track_mA {D1 2.91 rD1 0.73 OUTM 0.38 VREF 0.095 C 0.12 rC 0.03}

# bias ports, labelled where their current enters the diode
set diode_ports {IBM IBN IMP ICAS}

# the kit's current rules at 90 C: mA a cut, mA an um of width
array set cut_mA {mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49}
array set width_mA {metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 metal5 10.17}

# poly sheet and poly contact of the kit's Magic extraction (sky130A.tech, extract
# section: allpolynonres 48.2 ohm/sq, pc 152 ohm a cut), mcon and via1 a cut
set poly_ohm_sq 48.2
set contact_ohm {licon 152 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 metal4 0.047}

# geometry
set track_pitch 1.0
set stub_half 0.2
set drop_half 0.65

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a vertical m1 strip or a horizontal m1 bar; the metal passes the cut in one direction
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# Via arrays: Magic cuts a contact area into squares, so an area of n by m cuts is the
# cut pitch times the count less the spacing, plus the border on each side.
proc cut_area {layer n} {
    array set size {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}
    lassign $size($layer) cut space border
    return [expr {$n * $cut + ($n - 1) * $space + 2 * $border}]
}

# a column of n via2 cuts at (x, y), running along y
proc via2_column {x y n} {
    set h [expr {[cut_area via2 $n] / 2.0}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - $h - 0.05}] [expr {$x + 0.19}] [expr {$y + $h + 0.05}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - $h - 0.11}] [expr {$x + 0.25}] [expr {$y + $h + 0.11}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $h}] [expr {$x + 0.14}] [expr {$y + $h}]
    return [expr {$h + 0.11}]
}

# A drop from a metal2 strap (or a metal1 bar) to a metal5 rail: two by two cuts of
# via1, via2 and via3 and one via4, 1.16 mA from metal1 and 1.92 mA from metal2.
set stubs {}
set drops {}
proc drop {net x y from piece {mA 0}} {
    global stubs drops drop_half cut_mA
    set x [grid $x]
    set y [grid $y]
    set rating [expr {$from eq "m1" ? 4 * $cut_mA(via1) : 4 * $cut_mA(via2)}]
    if {$mA > $rating} { error "drop of $net at x=$x carries $mA mA, over $rating" }
    clear_of $net $x [expr {$y - $drop_half}] [expr {$y + $drop_half}] $drop_half
    if {$from eq "m1"} {
        set h [expr {[cut_area via1 2] / 2.0}]
        rect metal1 [expr {$x - $h - 0.03}] [expr {$y - $h - 0.03}] [expr {$x + $h + 0.03}] [expr {$y + $h + 0.03}]
        rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {[cut_area via2 2] / 2.0}]
    rect metal2 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    set h [expr {[cut_area via3 2] / 2.0}]
    rect via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {[cut_area via4 1] / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lappend stubs [list $net $x [expr {$y - $drop_half}] [expr {$y + $drop_half}] $drop_half]
    lappend drops [list $piece $net $x $y]
}

# metal3 of a stub or a drop must keep 0.3 um from every other net's; its own net's may
# touch it
proc clear_of {net x lo hi half} {
    global stubs
    foreach stub $stubs {
        lassign $stub other ox olo ohi ohalf
        set apart [expr {abs($ox - $x)}]
        if {$other eq $net && $apart <= $half + $ohalf} continue
        if {$apart < $half + $ohalf + 0.3 - 0.001 && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
            error "$net at x=$x clashes with $other at x=$ox"
        }
    }
}

# The x nearest to prefer, between lo and hi, where a stub from y1 to y2 keeps clear
# of every other; without prefer, the first from hi down.
proc free_x {net lo hi y1 y2 {prefer ""} {half 0.25}} {
    global stubs wide_nets
    if {$net in $wide_nets} { set half [expr {max($half, 0.45)}] }
    set ylo [expr {min($y1, $y2) - $half}]
    set yhi [expr {max($y1, $y2) + $half}]
    if {$prefer eq ""} { set prefer $hi }
    set steps [expr {int(ceil(max($hi - $prefer, $prefer - $lo) / 0.05))}]
    for {set k 0} {$k <= 2 * $steps} {incr k} {
        set x [grid [expr {$prefer + ($k % 2 ? 1 : -1) * 0.05 * (($k + 1) / 2)}]]
        if {$x < $lo || $x > $hi} continue
        set ok 1
        foreach stub $stubs {
            lassign $stub other ox olo ohi ohalf
            if {abs($ox - $x) < $half + $ohalf + 0.3 && $ylo < $ohi + 0.3 && $olo < $yhi + 0.3} { set ok 0; break }
        }
        if {$ok} { return $x }
    }
    error "no room for a stub of $net between x=$lo and x=$hi"
}

# a pin at the free x nearest to x, within window; returns its x
proc pin_near {net x window y from {mA 0}} {
    set ty [track_y [band_net $net $y]]
    set px [free_x $net [expr {$x - $window}] [expr {$x + $window}] $y $ty $x]
    pin $net $px $y $from $mA
    return $px
}

# channel: every net has a track, stubs in metal3 join the pins to it
set slot 0
foreach entry $channel {
    foreach net $entry { lappend track_slots($net) $slot }
    incr slot
}
proc track_of {net} {
    global track_slots slot
    if {![info exists track_slots($net)]} {
        lappend track_slots($net) $slot
        incr slot
    }
    return $track_slots($net)
}
# a new net gets a track below the listed ones, so reserve a few for it
set channel_top 0.0
set channel_slots [expr {[llength $channel] + 4}]
set channel_bottom [expr {$channel_top - $channel_slots * $track_pitch}]
set lower_top [expr {$channel_bottom - 3.0}]
set upper_bottom [expr {$channel_top + 3.0}]

proc track_y {net} {
    global channel_top track_pitch
    set slots [track_of $net]
    set sum 0.0
    foreach s $slots { set sum [expr {$sum + $s}] }
    return [expr {$channel_top - $track_pitch * (0.5 + $sum / [llength $slots])}]
}
proc track_half {net} {
    global track_pitch
    set n [llength [track_of $net]]
    return [expr {$n > 1 ? ($n * $track_pitch - 0.6) / 2.0 : 0.2}]
}
proc band_net {net y} {
    global track_slots channel_top
    set band [expr {$y > $channel_top ? "up" : "low"}]
    if {[info exists track_slots($net@$band)]} { return $net@$band }
    return $net
}

# A pin: a stack from the given metal up to metal3 at (x, y), then a stub to the net's
# track. The cuts at both ends are a column sized for the pin's current.
# A pin of a net that carries signal current, or of a signal cap's return, is wide: a
# 0.8 um stub with as many via2 cuts at the track as its width takes.
set deep {}
set wide_nets {OUTM D1 VBMF}
set two_straps {pM2 pM3}
proc pin {net x y from {mA 0} {wide 0}} {
    global stub_half track_span cut_mA margin wide_nets
    set x [grid $x]
    set wide [expr {$wide || $net in $wide_nets}]
    set net [band_net $net $y]
    set ty [track_y $net]
    set amps [expr {$mA * $margin}]
    set n2 [expr {max(1, int(ceil($amps / $cut_mA(via2))))}]
    set nt $n2
    set half 0.25
    if {$wide} {
        set n2 [expr {max($n2, 2)}]
        while {[cut_area via2 [expr {$nt + 1}]] + 0.1 <= 2 * [track_half $net]} { incr nt }
        set half 0.45
    }
    set reach [expr {max([cut_area via2 $n2], [cut_area via2 $nt]) / 2.0 + 0.11}]
    set lo [expr {min($y, $ty)}]
    set hi [expr {max($y, $ty)}]
    clear_of $net $x [expr {$lo - $reach}] [expr {$hi + $reach}] $half
    lappend ::stubs [list $net $x [expr {$lo - $reach}] [expr {$hi + $reach}] $half]
    if {$from eq "m1"} {
        set n1 [expr {max(1, int(ceil($amps / $cut_mA(via1))))}]
        if {$n1 > 1} { error "pin of $net at x=$x needs $n1 via1 cuts" }
        via1 $x $y h
    }
    if {$from ne "m3"} { via2_column $x $y $n2 }
    set w [expr {$wide ? 0.4 : $stub_half}]
    rect metal3 [expr {$x - $w}] [expr {$lo - 0.25}] [expr {$x + $w}] [expr {$hi + 0.25}]
    via2_column $x $ty $nt
    lappend track_span($net) $x
}

# An array of nx by ny cuts of one via layer centred at (x, y), with the metals below and
# above enclosing it as the single vias above do; returns the half size of the upper metal.
proc cuts {layer x y nx ny} {
    array set geometry {
        via1 {0.15 0.17 0.055 metal1 0.03 metal2 0.06}
        via2 {0.2 0.2 0.04 metal2 0.05 metal3 0.11}
        via3 {0.2 0.2 0.06 metal3 0.09 metal4 0.09}
    }
    lassign $geometry($layer) cut space border below eb above ea
    set hx [expr {($nx * $cut + ($nx - 1) * $space + 2 * $border) / 2.0}]
    set hy [expr {($ny * $cut + ($ny - 1) * $space + 2 * $border) / 2.0}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect $below [expr {$x - $hx - $eb}] [expr {$y - $hy - $eb}] [expr {$x + $hx + $eb}] [expr {$y + $hy + $eb}]
    rect $above [expr {$x - $hx - $ea}] [expr {$y - $hy - $ea}] [expr {$x + $hx + $ea}] [expr {$y + $hy + $ea}]
    return [list [expr {$hx + $ea}] [expr {$hy + $ea}]]
}

# A stack of 2 x 2 cuts from a metal2 bar up to a metal4 strap at (x, y), kept clear of
# every stub in metal3
proc stack24 {net x y} {
    set x [grid $x]
    set y [grid $y]
    clear_of $net $x [expr {$y - 0.45}] [expr {$y + 0.45}] 0.45
    lappend ::stubs [list $net $x [expr {$y - 0.45}] [expr {$y + 0.45}] 0.45]
    cuts via2 $x $y 2 2
    square metal3 $x $y 0.45
    cuts via3 $x $y 2 2
}

# A riser in metal3 from metal2 bars at the heights ys up to a metal4 strap at y4
proc riser {net x ys y4} {
    set x [grid $x]
    set lo [tcl::mathfunc::min {*}$ys]
    clear_of $net $x [expr {$lo - 0.45}] [expr {$y4 + 0.45}] 0.45
    lappend ::stubs [list $net $x [expr {$lo - 0.45}] [expr {$y4 + 0.45}] 0.45]
    foreach y $ys { cuts via2 $x $y 2 2 }
    rect metal3 [expr {$x - 0.45}] [expr {$lo - 0.45}] [expr {$x + 0.45}] [expr {$y4 + 0.45}]
    cuts via3 $x $y4 2 2
}

# MOS geometry of the kit's generator: finger pitch, gate-pad and ring offsets
proc mos_pitch {l} { return [expr {$l < 0.19 ? 0.48 : $l + 0.29}] }
proc is_p {kind} { return [expr {$kind in {pfet plvt}}] }
proc pad_dy {kind} { return [expr {[is_p $kind] ? 0.32 : 0.275}] }
proc ring_dy {kind} { return [expr {[is_p $kind] ? 0.83 : 0.785}] }
proc pad_half {l} { return [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}] }
array set generator {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# place a generator cell with its centre at (cx, cy)
proc gen {device name params cx cy} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$cx - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]]
    set dy [grid [expr {$cy - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# One transistor with its left edge at x, facing the channel; returns the right edge.
# A source or drain on a supply that carries current drops to the rail piece named;
# every other strap has pins to the channel, one for each 0.45 mA, except those on the
# nets named local, which the caller joins.
proc mos {name kind w l nf d g s b mA x side {dnw 0} {piece ""} {local {}}} {
    global generator lower_top upper_bottom margin drop_half cut_mA
    set fw [expr {round($w / $nf * 100.0) / 100.0}]
    set p [mos_pitch $l]
    set ringx [expr {$nf * $p / 2.0 + 0.57}]
    set half_w [expr {$ringx + 0.265}]
    set half_h [expr {$fw / 2.0 + [ring_dy $kind] + 0.265}]
    set space [expr {$dnw ? 2.6 : 0.0}]
    set dir [expr {$side eq "up" ? 1 : -1}]
    set cx [expr {$x + $space + $half_w}]
    if {$side eq "up"} {
        set cy [expr {$lower_top - $space - $half_h}]
        set ring {viagt 100}
    } else {
        set cy [expr {$upper_bottom + $space + $half_h}]
        set ring {viagb 100}
    }
    gen $generator($kind) $name [list w $fw l $l nf $nf {*}$ring] $cx $cy
    set strip0 [expr {$cx - $nf * $p / 2.0}]

    # straps: source, drain, then the gate bars and the ring
    # the drain strap sits nearer the gate bar, which leaves room on a 1 um finger
    set sd_far [expr {max($fw / 4.0, 0.3)}]
    set sd_near [expr {max($fw / 4.0, 0.25)}]
    set slots {}
    foreach {net parity ys} [list $s 0 [expr {$cy - $dir * $sd_far}] $d 1 [expr {$cy + $dir * $sd_near}]] {
        set first [expr {$strip0 + $parity * $p}]
        set last $first
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set sx [expr {$strip0 + $i * $p}]
            via1 $sx $ys v
            set last $sx
        }
        set strap($net,$ys) [list $first $last]
        set ::straps($name,$net) [list $first $last $ys]
        rect metal2 [expr {$first - 0.19}] [expr {$ys - 0.19}] [expr {$last + 0.19}] [expr {$ys + 0.19}]

        # a source that carries signal current takes a second strap near the channel-side
        # gate contacts, so no strip carries it the length of its finger
        if {$parity == 0 && $name in $::two_straps} {
            set y2 [expr {$cy + $dir * ($fw / 2.0 - 0.8)}]
            for {set i 0} {$i <= $nf} {incr i 2} { via1 [expr {$strip0 + $i * $p}] $y2 v }
            rect metal2 [expr {$first - 0.19}] [expr {$y2 - 0.19}] [expr {$last + 0.19}] [expr {$y2 + 0.19}]
            set ::straps2($name) [list $first $last $y2]
        }
        if {$net in $local} {
            continue
        } elseif {$net in {VDD VSS} && $mA > 0 && $piece ne ""} {
            set ndrop [expr {max(1, int(ceil(($last - $first) / 6.0)))}]
            for {set k 0} {$k < $ndrop} {incr k} { lappend drops_here [list $net $ys [expr {$mA / $ndrop}]] }
        } else {
            set n [expr {max(1, int(ceil($mA * $margin / 0.45)))}]
            for {set k 0} {$k < $n} {incr k} { lappend slots [list strap $net $ys [expr {$mA / $n}]] }
        }
    }
    set gate0 [expr {$strip0 + $p / 2.0}]
    set interleaved [expr {$l < 0.26 && $nf > 1}]
    foreach far {0 1} {
        set sign [expr {$far ? -$dir : $dir}]
        set yg [expr {$cy + $sign * ($fw / 2.0 + [pad_dy $kind])}]
        # interleaved fingers have their top contacts on the odd fingers
        set step [expr {$interleaved ? 2 : 1}]
        set j0 [expr {$interleaved ? ($sign > 0 ? 1 : 0) : 0}]
        set gx0 [expr {$gate0 + $j0 * $p}]
        set gx1 $gx0
        for {set j $j0} {$j < $nf} {incr j $step} { set gx1 [expr {$gate0 + $j * $p}] }
        # a lone pad is below the metal1 area rule, so the bar grows away from the fingers
        set grow [expr {$sign * 0.06}]
        rect metal1 [expr {$gx0 - [pad_half $l]}] [expr {$yg - 0.115 + min($grow, 0)}] \
            [expr {$gx1 + [pad_half $l]}] [expr {$yg + 0.115 + max($grow, 0)}]
        if {$far && !$interleaved} continue
        via1 $gx0 $yg h
        lappend slots [list gate $g $yg $gx0]
    }
    set yr [expr {$cy + $dir * ($fw / 2.0 + [ring_dy $kind])}]
    lappend slots [list ring $b $yr 0]

    # pins from the left, a wide one with room for its stub, then the drops
    set px [expr {$strip0 - 0.2}]
    set last_half 0.25
    set last_net ""
    foreach item $slots {
        lassign $item what net y extra
        set half [expr {$net in $::wide_nets || ($what eq "strap" && $net in {VDD VSS}) ? 0.45 : 0.25}]
        if {$last_net ne "" && !($net eq $last_net && $half > 0.3)} {
            set px [expr {$px - 0.8 + max(0.8, $half + $last_half + 0.3)}]
        }
        set last_half $half
        set last_net $net
        switch $what {
            strap {
                lassign $strap($net,$y) first last
                rect metal2 [expr {min($first, $px) - 0.19}] [expr {$y - 0.19}] [expr {max($last, $px) + 0.19}] [expr {$y + 0.19}]
                pin $net $px $y m2 $extra [expr {$net in {VDD VSS}}]
                if {$net eq $s && [info exists ::straps2($name)]} {
                    set y2 [lindex $::straps2($name) 2]
                    rect metal2 [expr {min($first, $px) - 0.19}] [expr {$y2 - 0.19}] [expr {max($last, $px) + 0.19}] [expr {$y2 + 0.19}]
                    via2_column $px $y2 2
                }
                if {$net eq $d && ![info exists ::drain_x($name)]} { set ::drain_x($name) $px }
            }
            gate {
                rect metal2 [expr {min($extra, $px) - 0.15}] [expr {$y - 0.15}] [expr {max($extra, $px) + 0.15}] [expr {$y + 0.15}]
                pin $net $px $y m2
            }
            ring {
                rect metal1 [expr {min($px, $cx - $ringx + 0.3)}] [expr {$y - 0.115}] [expr {max($px, $cx + $ringx - 0.3)}] [expr {$y + 0.115}]
                pin $net $px $y m1
            }
        }
        set px [expr {$px + 0.8}]
    }
    set right [expr {$px - 0.4}]
    if {[info exists drops_here]} {
        set px [expr {$px - 0.8 + 0.25 + $drop_half + 0.3}]
        foreach item $drops_here {
            lassign $item net y amps
            lassign $strap($net,$y) first last
            rect metal2 [expr {min($first, $px) - 0.19}] [expr {$y - 0.19}] [expr {max($last, $px) + 0.19}] [expr {$y + 0.19}]
            drop $net $px $y m2 $piece [expr {$amps * $margin}]
            set right [expr {$px + $drop_half}]
            set px [expr {$px + 2 * $drop_half + 0.3}]
        }
    }
    set right [expr {max($cx + $half_w + $space, $right + 0.2)}]

    # isolated p-well of the lvt followers: deep n-well with its n-well ring on VDD
    if {$dnw} {
        set x1 [expr {$cx - $half_w - 1.7}]
        set x2 [expr {$cx + $half_w + 1.7}]
        set y1 [expr {$cy - $half_h - 1.7}]
        set y2 [expr {$cy + $half_h + 1.7}]
        box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        sky130::deep_nwell_draw
        set yt [expr {$dir > 0 ? $y2 + 0.03 : $y1 - 0.03}]
        set tx [expr {$x1 + 1.2}]
        rect mcon [expr {$tx - 0.6}] [expr {$yt - 0.085}] [expr {$tx + 0.6}] [expr {$yt + 0.085}]
        rect metal1 [expr {$tx - 0.66}] [expr {$yt - 0.115}] [expr {$tx + 0.66}] [expr {$yt + 0.115}]
        pin VDD $tx $yt m1
    }
    return $right
}

# straight strip of res_high_po, w = 1.41, top of its contact at ytop
proc strip {name l x ytop} {
    set cy [expr {$ytop - $l / 2.0 - 2.08}]
    gen sky130_fd_pr__res_high_po_1p41 $name [list l $l guard 0] $x $cy
    return [list [expr {$cy + $l / 2.0 + 1.0}] [expr {$cy - $l / 2.0 - 1.0}]]
}

# The kit's snake of nx strips. Magic extracts it as nx strips plus 0.27 um less 0.93 um
# for each strip past the second (fitted to trial extractions of 2 to 8 strips), so the
# strips are cut to match; the snake cell is on a 0.01 um grid.
proc snake {name length nx x ytop} {
    set l [format %.2f [expr {($length - 0.27 + 0.93 * ($nx - 2)) / $nx}]]
    set cy [expr {$ytop - $l / 2.0 - 2.68}]
    set half [expr {($nx - 1) * 1.89 / 2.0}]
    set cx [expr {$x + $half}]
    gen sky130_fd_pr__res_high_po_1p41 $name [list l $l nx $nx snake 1 guard 0] $cx $cy
    set ends [list [expr {$cx - $half}] [expr {$cy - $l / 2.0 - 1.6}]]
    if {$nx % 2} {
        lappend ends [expr {$cx + $half}] [expr {$cy + $l / 2.0 + 1.6}]
    } else {
        lappend ends [expr {$cx + $half}] [expr {$cy - $l / 2.0 - 1.6}]
    }
    # the snake's end contacts stop at local interconnect
    foreach {ex ey} $ends {
        rect mcon [expr {$ex - 0.625}] [expr {$ey - 0.995}] [expr {$ex + 0.625}] [expr {$ey + 0.995}]
        rect metal1 [expr {$ex - 0.655}] [expr {$ey - 1.055}] [expr {$ex + 0.655}] [expr {$ey + 1.055}]
    }
    return $ends
}

# Array of equal MIM units: bottom plates on one metal3 sheet, top plates joined in metal4
# by a bar along the side facing the channel. edge is the outer edge of that bar, dir is +1
# where the channel is above. Each stub takes the first free x from the right of its plate.
# Returns the right edge.
proc caparray {name a nx ny x edge dir top bottom} {
    set px [expr {$a + 1.86}]
    set py [expr {$a + 1.2}]
    set d0 [expr {2.0 + $a / 2.0 + 0.2}]
    set far [expr {$d0 + ($ny - 1) * $py}]
    set x0 [expr {$x + $a / 2.0 + 0.93}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            gen sky130_fd_pr__cap_mim_m3_1 ${name}_[expr {$j * $nx + $i}] [list w $a l $a] \
                [expr {$x0 + $i * $px}] [expr {$edge - $dir * ($d0 + $j * $py)}]
        }
    }
    set x2 [expr {$x0 + ($nx - 1) * $px + $a / 2.0 + 0.93}]
    rect metal3 $x [expr {$edge - $dir * 2.0}] $x2 [expr {$edge - $dir * ($far + $a / 2.0 + 0.2)}]
    for {set i 0} {$i < $nx} {incr i} {
        set bx [expr {$x0 + $i * $px - 0.73}]
        rect metal4 [expr {$bx - 1.0}] $edge [expr {$bx + 1.0}] [expr {$edge - $dir * ($far + $a / 2.0 - 0.2)}]
    }
    set bar_left [expr {min($x + 0.2, $x0 - 1.73)}]
    set bar_right [expr {max($x0 + ($nx - 1) * $px + 0.27, $x2 - 0.2)}]
    set ybar [expr {$edge - $dir * 0.5}]
    rect metal4 $bar_left $edge $bar_right [expr {$edge - $dir * 1.0}]

    # wide pins for both plates, one near each end of a wide array
    set ty [track_y [band_net $top $ybar]]
    set ends [expr {$nx > 1 ? {0 1} : {0}}]
    foreach end $ends {
        set prefer [expr {$end ? $bar_right - 0.5 : $bar_left + 0.5}]
        set tx [free_x $top [expr {$bar_left + 0.5}] [expr {$bar_right - 0.5}] $ybar $ty $prefer 0.45]
        cuts via3 $tx $ybar 2 1
        pin $top $tx $ybar m3 0 1
    }
    set yb [expr {$edge - $dir * 2.5}]
    set ty [track_y [band_net $bottom $yb]]
    foreach end $ends {
        set prefer [expr {$end ? $x2 - 0.5 : $x + 0.5}]
        pin $bottom [free_x $bottom [expr {$x + 0.5}] [expr {$x2 - 0.5}] $yb $ty $prefer 0.45] $yb m3 0 1
    }
    return $x2
}

# A tie from the local interconnect of a guard ring's side at (x, y) up to the metal5 rail:
# one column of cuts, narrow enough for the dummy finger beside it
proc side_tie {x y} {
    set x [grid $x]
    set y [grid $y]
    clear_of VSS $x [expr {$y - 0.6}] [expr {$y + 0.6}] 0.59
    lappend ::stubs [list VSS $x [expr {$y - 0.6}] [expr {$y + 0.6}] 0.59]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.6}] [expr {$x + 0.16}] [expr {$y + 0.6}]
    cuts via1 $x $y 1 2
    cuts via2 $x $y 1 2
    cuts via3 $x $y 1 2
    set h [expr {[cut_area via4 1] / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lappend ::drops [list pair VSS $x $y]
}

# Input pair with its left edge at x: two rows under the preamp's cascode, each row in
# segments with a guard ring of their own, so that no finger's body is far from a tap;
# returns the right edge. IN reaches the A gate bars from metal4 straps over the bars, D1
# leaves the A drain bars through risers to a metal4 strap under the cascode, and every
# ring drops to the pair's VSS rail.
proc pair_array {x} {
    global pair_finger pair_pattern pair_nets pair_mA pair_rows pair_segments lower_top margin cascode
    global in_contact pair_bottom pair_centre
    set fw [dict get $pair_finger w]
    set lp [dict get $pair_finger l]
    set npairs [llength $pair_pattern]
    set per [expr {$npairs / $pair_segments}]
    if {$per * $pair_segments != $npairs} { error "the pair's pattern does not split into $pair_segments segments" }
    set nf [expr {2 * $per + 2}]
    set p [mos_pitch $lp]
    # the ring moves out by 1.2 um to leave room for the second gate bar and the ring's drops
    set extra 1.2
    set ring_dy [expr {$fw / 2.0 + 0.785 + $extra}]
    set seg_w [expr {$nf * $p + 1.67}]
    set pitch [expr {$seg_w + 0.5}]
    set half_w [expr {($pair_segments * $seg_w + ($pair_segments - 1) * 0.5) / 2.0}]
    set cx [expr {$x + 1.2 + $half_w}]
    set pair_centre $cx
    lassign $cascode cname ckind cw cl cnf
    set cascode_h [expr {2 * ($cw / $cnf / 2.0 + [ring_dy $ckind] + 0.265)}]
    set cy(U) [expr {$lower_top - $cascode_h - $ring_dy - 3.0}]
    set cy(L) [expr {$cy(U) - 2 * ($ring_dy + 0.265) - 0.5}]
    set y_d1 [expr {$cy(U) + $ring_dy + 2.0}]
    set pair_bottom [expr {$cy(L) - $ring_dy - 0.9}]
    lassign [dict get $pair_nets A] drainA gateA
    lassign [dict get $pair_nets B] drainB gateB

    # strips of every segment: their left strip, sources, drains by device, gate pads by device
    set starts {}
    for {set k 0} {$k < $pair_segments} {incr k} {
        set centre [expr {$cx + ($k - ($pair_segments - 1) / 2.0) * $pitch}]
        lappend starts [expr {$centre - $nf * $p / 2.0}]
    }
    set sources {}
    set drains(A) {}
    set drains(B) {}
    set pads(A) {}
    set pads(B) {}
    set tabs {}
    set dummies {}
    set bases {}
    foreach s0 $starts k [lsearch -all $starts *] {
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 1 || $i == 0 || $i == $nf} { lappend sources [expr {$s0 + $i * $p}] }
        }
        foreach f [list 0 [expr {$nf - 1}]] { lappend dummies [expr {$s0 + ($f + 0.5) * $p}] }
        foreach i {3 13 25} { lappend bases [list $k [expr {$s0 + $i * $p}]] }
        set m 1
        foreach side [lrange $pair_pattern [expr {$k * $per}] [expr {($k + 1) * $per - 1}]] {
            lappend drains($side) [expr {$s0 + 2 * $m * $p}]
            set f1 [expr {$s0 + (2 * $m - 0.5) * $p}]
            set f2 [expr {$s0 + (2 * $m + 0.5) * $p}]
            lappend pads($side) $f1 $f2
            if {$side eq "B"} { lappend tabs [list $f1 $f2] }
            incr m
        }
    }
    set strip0 [lindex $starts 0]
    set strip1 [expr {[lindex $starts end] + $nf * $p}]
    set ring_sides [list [expr {$strip0 - 0.57}]]
    foreach s0 $starts { lappend ring_sides [expr {$s0 + $nf * $p + 0.57}] }

    foreach row {U L} {
        set c $cy($row)
        foreach s0 $starts k [lsearch -all $starts *] {
            gen sky130_fd_pr__nfet_01v8 pairM1$row$k [list w $fw l $lp nf $nf viagt 100 viagb 100 \
                set_y_to_guard [expr {0.345 + $extra}]] [expr {$s0 + $nf * $p / 2.0}] $c
        }
        set y_vss($row) [list [expr {$c + 0.35 * $fw}] [expr {$c - 0.35 * $fw}]]
        set y_drain($row,A) [expr {$c + 0.15 * $fw}]
        set y_drain($row,B) [expr {$c - 0.15 * $fw}]
        set y_ring($row) [list [expr {$c + $ring_dy}] [expr {$c - $ring_dy}]]
        foreach end {top bottom} sign {1 -1} {
            set y_gate($row,A,$end) [expr {$c + $sign * ($fw / 2.0 + 0.275)}]
            set y_gate($row,B,$end) [expr {$y_gate($row,A,$end) + $sign * 0.7}]
            set y_in($row,$end) [expr {$y_gate($row,A,$end) - $sign * 0.325}]
        }

        # sources on VSS, each pair's drain on its device, bars across every segment
        foreach y $y_vss($row) {
            foreach sx $sources { via1 $sx $y v }
            rect metal2 [expr {$strip0 - 0.2}] [expr {$y - 0.5}] [expr {$strip1 + 0.2}] [expr {$y + 0.5}]
        }
        foreach side {A B} {
            foreach dx $drains($side) { via1 $dx $y_drain($row,$side) v }
            rect metal2 [expr {[lindex $drains(A) 0] - 0.2}] [expr {$y_drain($row,$side) - 0.3}] \
                [expr {[lindex $drains(A) end] + 0.2}] [expr {$y_drain($row,$side) + 0.3}]
        }

        # Gates at both ends: a bar for each device at each end, the inner one on the A
        # fingers' pads, the outer one reached from the B fingers' pads by a metal1 tab
        foreach end {top bottom} sign {1 -1} {
            foreach tab $tabs {
                lassign $tab f1 f2
                rect metal1 [expr {$f1 - 0.23}] [expr {$y_gate($row,A,$end) - $sign * 0.115}] \
                    [expr {$f2 + 0.23}] [expr {$y_gate($row,B,$end) + $sign * 0.13}]
            }
            foreach side {A B} {
                foreach f $pads($side) { via1 $f $y_gate($row,$side,$end) h }
                rect metal2 [expr {$strip0 - 0.2}] [expr {$y_gate($row,$side,$end) - 0.19}] \
                    [expr {$strip1 + 0.2}] [expr {$y_gate($row,$side,$end) + 0.19}]
            }
        }

        # dummy gates to the ring
        foreach gx $dummies {
            rect metal1 [expr {$gx - [pad_half $lp]}] [expr {$y_gate($row,A,top) - 0.115}] \
                [expr {$gx + [pad_half $lp]}] [expr {[lindex $y_ring($row) 0] + 0.115}]
        }

        # The rings' sides carry only local interconnect; each drops to the rail between the
        # bars, where the body of a segment's fingers is tied.
        foreach rx $ring_sides {
            foreach dy {-2.4 0 2.4} { side_tie $rx [expr {$c + $dy}] }
        }
    }

    # IN straps in metal4 over the A gate bars, notched round the rings' drops, joined by a
    # spine at the left, which takes IN from R_F, and by a rung at the right
    set spine [list [expr {$x - 2.1}] [expr {$x + 0.4}]]
    set rung [list [expr {$cx + $half_w + 0.8}] [expr {$cx + $half_w + 3.3}]]
    set straps [list \
        [list [expr {$cy(U) + $fw / 2.0 - 0.5}] [expr {$cy(U) + $ring_dy + 0.215}]] \
        [list [expr {$cy(L) + $fw / 2.0 - 0.5}] [expr {$cy(U) - $fw / 2.0 + 0.5}]] \
        [list [expr {$cy(L) - $ring_dy - 0.215}] [expr {$cy(L) - $fw / 2.0 + 0.5}]]]
    foreach strap $straps {
        lassign $strap y1 y2
        rect metal4 [lindex $spine 0] $y1 [lindex $rung 1] $y2
    }
    foreach item $bases {
        set base [lindex $item 1]
        foreach row {U L} {
            foreach y $y_ring($row) {
                box [grid [expr {$base - 1.0}]]um [grid [expr {$y - 1.0}]]um [grid [expr {$base + 1.0}]]um [grid [expr {$y + 1.0}]]um
                erase metal4
            }
        }
    }
    set bottom [lindex $straps 2 0]
    set top [lindex $straps 0 1]
    rect metal4 {*}[lindex $rung 0] $bottom {*}[lindex $rung 1] $top

    # At each base a drop from every source bar and ring side to the pair's own VSS rail.
    # Between bases, where there is room, the IN stacks on the A gate bars, a D1 riser
    # through both rows, and in a few spans the reference's pins.
    set drop_mA [expr {([dict get $pair_mA A] + [dict get $pair_mA B]) * $margin / (4 * [llength $bases])}]
    set rD1_mA [expr {[dict get $pair_mA B] / 4.0}]
    foreach item $bases {
        set base [lindex $item 1]
        foreach row {U L} {
            foreach y $y_vss($row) { drop VSS $base $y m2 pair $drop_mA }
            foreach y $y_ring($row) { drop VSS $base $y m1 pair }
        }
        set y1 [lindex $y_ring(L) 0]
        set y2 [lindex $y_ring(U) 1]
        rect metal3 [expr {$base - 0.45}] [expr {$y1 - 0.45}] [expr {$base + 0.45}] [expr {$y2 + 0.45}]
        rect metal2 [expr {$base - 0.39}] [expr {$y1 - 0.39}] [expr {$base + 0.39}] [expr {$y2 + 0.39}]
    }
    set span 0
    set nstacks 0
    foreach item [lrange $bases 0 end-1] following [lrange $bases 1 end] {
        lassign $item segment base
        lassign $following next_segment next
        if {$segment != $next_segment} continue
        incr span
        foreach row {U L} {
            foreach end {top bottom} {
                foreach offset {1.45 6.25} {
                    if {$base + $offset + 1.5 < $next} {
                        stack24 $gateA [expr {$base + $offset}] $y_in($row,$end)
                        incr nstacks
                    }
                }
            }
        }
        riser $drainA [expr {$base + 2.65}] [list $y_drain(L,A) $y_drain(U,A)] $y_d1
        if {$span in {1 10}} {
            foreach row {L U} {
                foreach end {bottom top} { pin $gateB [expr {$base + 3.85}] $y_gate($row,B,$end) m2 }
            }
        }
        if {$span in {3 8}} {
            foreach row {L U} { pin $drainB [expr {$base + 5.05}] $y_drain($row,B) m2 $rD1_mA }
        }
    }
    lassign $in_contact in_x in_y
    rect metal1 [expr {$in_x - 0.25}] $in_y [expr {$in_x + 0.25}] [expr {$in_y + 1.3}]
    set stack_y [expr {$in_y + 0.95}]
    cuts via1 $in_x $stack_y 1 2
    cuts via2 $in_x $stack_y 1 2
    cuts via3 $in_x $stack_y 1 2
    lappend ::stubs [list IN $in_x [expr {$stack_y - 0.5}] [expr {$stack_y + 0.5}] 0.25]
    rect metal4 [expr {$in_x - 0.3}] [expr {$stack_y - 0.5}] [lindex $spine 1] [expr {$stack_y + 0.5}]
    rect metal4 [lindex $spine 0] $bottom [lindex $spine 1] [expr {$stack_y + 0.5}]
    set ::in_port [list [expr {[lindex $spine 0] / 2.0 + [lindex $spine 1] / 2.0}] [expr {($cy(U) + $cy(L)) / 2.0}]]

    # D1 strap in metal4 over the upper row's ring, under the cascode
    set d1_lo [expr {$y_d1 - 1.0}]
    set d1_hi [expr {$y_d1 + 1.0}]
    rect metal4 [expr {$strip0 + 0.3}] $d1_lo [expr {$strip1 - 0.3}] $d1_hi
    set ::d1_strap [list $strip0 $strip1 $y_d1 $d1_hi]

    # gate resistance seen from IN, for the noise bench: the poly distributed and as Magic
    # lumps it, the contacts, the stacks and the straps fed from the spine
    global poly_ohm_sq contact_ohm rgate
    set poly [expr {$poly_ohm_sq * $fw / $lp}]
    set contact [expr {([dict get $contact_ohm licon] + [dict get $contact_ohm mcon] + [dict get $contact_ohm via1]) / 2.0}]
    set nA [expr {$pair_rows * 2 * [llength [lsearch -all $pair_pattern A]]}]
    set stacks [expr {([dict get $contact_ohm via2] + [dict get $contact_ohm via3]) / 4.0 / $nstacks}]
    set width 0.0
    foreach strap $straps { set width [expr {$width + [lindex $strap 1] - [lindex $strap 0]}] }
    set length [expr {[lindex $rung 1] - [lindex $spine 1]}]
    set strap_ohm [expr {[dict get $contact_ohm metal4] * $length / $width / 3.0}]
    set rgate [dict create finger [expr {$poly / 12.0}] lumped [expr {$poly / 4.0}] contact $contact \
        fingers $nA stacks $stacks straps $strap_ohm \
        total [expr {($poly / 12.0 + $contact) / $nA + $stacks + $strap_ohm}] \
        total_lumped [expr {($poly / 4.0 + $contact) / $nA + $stacks + $strap_ohm}]]
    return [expr {[lindex $rung 1] + 1.2}]
}

# The bleeds and the line's diode in one row, the channel below. Each half is a finger
# device of drain-sharing pairs with a dummy at each end, the diode a single finger
# between them in a diffusion of its own. Returns the right edge.
proc bleed_row {x} {
    global bleed_finger bleed_half bleed_nets bleed_mA bleed_gap upper_bottom margin cut_mA
    set fw [dict get $bleed_finger w]
    set l [dict get $bleed_finger l]
    set p [mos_pitch $l]
    set npairs [llength $bleed_half]
    set nf [expr {2 * $npairs + 2}]
    set half_w [expr {$nf * $p / 2.0 + 0.835}]
    set diode_w [expr {$p / 2.0 + 0.835}]
    set half_h [expr {$fw / 2.0 + 0.83 + 0.265}]
    set cy [expr {$upper_bottom + $half_h}]
    set centres [list [expr {$x + $half_w}] \
        [expr {$x + 2 * $half_w + $bleed_gap + $diode_w}] \
        [expr {$x + 2 * $half_w + 2 * $bleed_gap + 2 * $diode_w + $half_w}]]
    lassign $centres xl xd xr
    gen sky130_fd_pr__pfet_01v8_lvt bleedL [list w $fw l $l nf $nf viagb 100] $xl $cy
    gen sky130_fd_pr__pfet_01v8_lvt bleedD [list w $fw l $l nf 1 viagb 100] $xd $cy
    gen sky130_fd_pr__pfet_01v8_lvt bleedR [list w $fw l $l nf $nf viagb 100] $xr $cy
    set right [expr {$xr + $half_w}]

    # straps: sources far and near, the reference's drains above the preamp's
    set y_s [list [expr {$cy + $fw / 4.0}] [expr {$cy - $fw / 4.0}]]
    set y_drain(B) [expr {$cy + $fw / 14.0}]
    set y_drain(A) [expr {$cy - $fw / 14.0}]
    set y_pad_near [expr {$cy - $fw / 2.0 - 0.32}]
    set y_pad_far [expr {$cy + $fw / 2.0 + 0.32}]
    set y_ring [expr {$cy - $fw / 2.0 - 0.83}]
    set row0 [expr {$xl - $nf * $p / 2.0}]
    set row1 [expr {$xr + $nf * $p / 2.0}]
    foreach y $y_s {
        rect metal2 [expr {$row0 - 0.2}] [expr {$y - 0.5}] [expr {$row1 + 0.2}] [expr {$y + 0.5}]
    }
    set diode0 [expr {$xd - $p / 2.0}]

    # the far gate bar of the reference's fingers runs over the whole row and takes the diode's gate
    set g0 [expr {$row0 + 1.5 * $p}]
    set g1 [expr {$row1 - 1.5 * $p}]
    rect metal2 [expr {$g0 - 0.2}] [expr {$y_pad_far - 0.19}] [expr {$g1 + 0.2}] [expr {$y_pad_far + 0.19}]
    via1 [expr {$diode0 + $p / 2.0}] $y_pad_far h

    lassign [dict get $bleed_nets A] drainA gateA
    lassign [dict get $bleed_nets B] drainB gateB
    set nA [llength [lsearch -all $bleed_half A]]
    set nB [expr {$npairs - $nA}]
    set amps(A) [expr {[dict get $bleed_mA A] / (2 * $nA)}]
    set amps(B) [expr {[dict get $bleed_mA B] / (2 * $nB)}]
    foreach cx [list $xl $xr] half {left right} {
        set strip0 [expr {$cx - $nf * $p / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$strip0 + $i * $p}]
            if {$i % 2 == 1 || $i == 0 || $i == $nf} {
                foreach y $y_s { via1 $sx $y v }
            }
        }
        set k 1
        foreach side $bleed_half {
            via1 [expr {$strip0 + 2 * $k * $p}] $y_drain($side) v
            foreach f [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
                set gx [expr {$strip0 + ($f + 0.5) * $p}]
                if {$side eq "A"} { via1 $gx $y_pad_near h } else { via1 $gx $y_pad_far h }
            }
            incr k
        }
        foreach side {A B} {
            set ks [lsearch -all $bleed_half $side]
            set d0 [expr {$strip0 + 2 * ([lindex $ks 0] + 1) * $p}]
            set d1 [expr {$strip0 + 2 * ([lindex $ks end] + 1) * $p}]
            rect metal2 [expr {$d0 - 0.2}] [expr {$y_drain($side) - 0.3}] [expr {$d1 + 0.2}] [expr {$y_drain($side) + 0.3}]
        }
        rect metal2 [expr {$strip0 + 1.5 * $p - 0.2}] [expr {$y_pad_near - 0.19}] \
            [expr {$strip0 + ($nf - 1.5) * $p + 0.2}] [expr {$y_pad_near + 0.19}]

        # dummy gates to the ring
        foreach f [list 0 [expr {$nf - 1}]] {
            set gx [expr {$strip0 + ($f + 0.5) * $p}]
            rect metal1 [expr {$gx - [pad_half $l]}] [expr {$y_ring - 0.115}] [expr {$gx + [pad_half $l]}] [expr {$y_pad_near + 0.115}]
        }

        # drops on every fourth source strip, placed alike from both ends of the half
        for {set i 1} {$i < $nf} {incr i 2} {
            set sx [expr {$strip0 + $i * $p}]
            if {($i < $nf / 2 && $i % 4 == 1) || ($i > $nf / 2 && ($nf - $i) % 4 == 1)} {
                foreach y $y_s { lappend row_drops [list $sx $y] }
            }
        }
        lappend gate_pins [list $gateA [expr {$strip0 + ($half eq "left" ? $nf - 3 : 3) * $p}] $y_pad_near]
        lappend strip0s $strip0
    }
    set total [expr {[dict get $bleed_mA A] + [dict get $bleed_mA B] + [dict get $bleed_mA diode]}]
    foreach item $row_drops {
        drop VDD {*}$item m2 vdd [expr {$total * $margin / [llength $row_drops]}]
    }
    foreach {rx dx} [list [expr {$row0 - 0.57}] -0.63 [expr {$row1 + 0.57}] 0.63] {
        rect metal1 $rx [expr {$y_ring - 0.115}] [expr {$rx + $dx}] [expr {$y_ring + 0.115}]
        drop VDD [expr {$rx + $dx}] $y_ring m1 vdd
    }

    # The diode: source on both straps, drain to its own pin where IBM enters. Then a pin
    # on every drain and on each gate bar, each at the free x nearest its strip, so that
    # they pass the lower band's stubs where those cross the channel.
    foreach y $y_s { via1 $diode0 $y v }
    set dx [expr {$diode0 + $p}]
    via1 $dx $y_drain(A) v
    set px [pin_near $gateB $dx 1.0 $y_drain(A) m2 [dict get $bleed_mA diode]]
    rect metal2 [expr {min($dx, $px) - 0.19}] [expr {$y_drain(A) - 0.3}] [expr {max($dx, $px) + 0.19}] [expr {$y_drain(A) + 0.3}]
    set ::drain_x(MDM) $px
    pin_near $gateB [expr {$diode0 + $p / 2.0}] 0.3 $y_pad_far m2
    # a drain whose window is taken by the other band's stubs goes without a pin, as long
    # as the rest of its half still carries the current
    foreach strip0 $strip0s {
        array set placed {A 0 B 0}
        set k 1
        foreach side $bleed_half {
            set net [expr {$side eq "A" ? $drainA : $drainB}]
            set sx [expr {$strip0 + 2 * $k * $p}]
            incr k
            if {[catch {pin_near $net $sx 1.05 $y_drain($side) m2 $amps($side)} px]} continue
            rect metal2 [expr {min($sx, $px) - 0.19}] [expr {$y_drain($side) - 0.3}] [expr {max($sx, $px) + 0.19}] [expr {$y_drain($side) + 0.3}]
            incr placed($side)
        }
        foreach side {A B} {
            set need [expr {[dict get $bleed_mA $side] / 2.0 * $margin}]
            if {$placed($side) * $cut_mA(via2) < $need} { error "the bleed row's [lindex [dict get $bleed_nets $side] 0] has too few pins" }
        }
    }
    foreach item $gate_pins {
        lassign $item net gx gy
        pin_near $net $gx 1.05 $gy m2
    }

    # the three rings joined along their near sides and their wells bridged
    rect metal1 [expr {$row0 - 0.57}] [expr {$y_ring - 0.115}] [expr {$row1 + 0.57}] [expr {$y_ring + 0.115}]
    rect nwell [expr {$xl + $half_w - 0.5}] [expr {$cy - $half_h}] [expr {$xr - $half_w + 0.5}] [expr {$cy + $half_h}]
    return [expr {$right + 1.2}]
}

# matched array at one pitch with tops aligned; returns the right edge
proc matched_array {x} {
    global matched local_nets lower_top
    set pitch 2.5
    set previous {}
    foreach {name l top bottom} $matched {
        lassign [strip $name $l $x $lower_top] ytop ybottom
        lassign $previous px ptop pbottom
        foreach {net y dx neighbour} [list $top $ytop -0.4 $ptop $bottom $ybottom 0.4 $pbottom] {
            if {$net eq $neighbour} {
                rect metal1 $px [expr {$y - 0.5}] $x [expr {$y + 0.5}]
            } elseif {$net eq "IN"} {
                set ::in_contact [list [expr {$x + $dx}] $y]
            } elseif {$net ni $local_nets} {
                pin $net [expr {$x + $dx}] $y m1
            }
        }
        set previous [list $x $top $bottom]
        lappend ::deep [list [expr {$x - 0.7}] [expr {$x + 0.7}] [expr {$ybottom - 1.1}]]
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch + 0.7}]
}

# a straight strip or a snake with its left edge at x; returns the right edge
# A supply end with a rail piece named drops to it, so a load's signal current returns to the
# rail of the devices beside it rather than along a track.
proc resistor {name length nx first second mA x {piece ""}} {
    global lower_top deep
    if {$nx == 1} {
        lassign [strip $name $length [expr {$x + 0.7}] $lower_top] ytop ybottom
        pin $second [expr {$x + 0.3}] $ytop m1 $mA
        pin $first [expr {$x + 1.1}] $ybottom m1 $mA
        lappend deep [list $x [expr {$x + 1.4}] [expr {$ybottom - 1.1}]]
        return [expr {$x + 1.4}]
    }
    lassign [snake $name $length $nx [expr {$x + 0.7}] $lower_top] ax ay bx by
    if {$piece ne "" && $first in {VDD VSS}} {
        drop $first [expr {$ax + 0.4}] $ay m1 $piece $mA
    } else {
        pin $first [expr {$ax + 0.4}] $ay m1 $mA
    }
    pin $second [expr {$bx + ($nx % 2 ? -0.4 : 0.4)}] $by m1 $mA
    lappend deep [list $x [expr {$bx + 0.7}] [expr {min($ay, $by) - 1.1}]]
    return [expr {$bx + 0.7}]
}

load tersa_frontend -force
snap internal

# Lower band: tap switches at the attenuator, the matched array, the input pair, the
# cascodes with their diodes, the sinks with theirs, the followers with their loads and
# the bias filters. The pair has a VSS rail of its own; the cascodes' and sinks' rail
# meets it at the VSS port.
set x 0.0
foreach {name kind w l nf d g s b mA} $tap_switches {
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $mA $x up] + 1.0}]
}
set x [expr {[matched_array [expr {$x + 2.0}]] + 3.0}]
set pair_left $x
set pair_right [pair_array $x]
set x [expr {$pair_right + 2.0}]

# the preamp's cascode over the pair's centre, its source on the D1 strap, and the bleeds'
# current brought down from the channel to the strap on both sides of it
lassign $cascode name kind w l nf d g s b mA
set half [expr {$nf * [mos_pitch $l] / 2.0 + 0.835}]
mos $name $kind $w $l $nf $d $g $s $b $mA [expr {$pair_centre - $half}] up 0 "" [list $s]
lassign $straps($name,$s) first last ys
lassign $d1_strap d1_left d1_right d1_y d1_top
rect metal4 [expr {$first - 0.6}] $d1_top [expr {$last + 0.6}] [expr {$ys + 0.45}]
foreach sx [list $first [expr {($first + $last) / 2.0}] $last] { stack24 $s $sx $ys }
lassign $straps2($name) first2 last2 y2
rect metal4 [expr {$first - 0.6}] $ys [expr {$last + 0.6}] [expr {$y2 + 0.45}]
set p2 [expr {2 * [mos_pitch $l]}]
foreach sx [list [expr {$first + 2 * $p2}] [expr {$first + 4 * $p2}]] { stack24 $s $sx $y2 }
foreach offset {-20 -14 -8 8 14 20} {
    set target [expr {$pair_centre + $offset}]
    set fx [free_x $s [expr {$target - 3.0}] [expr {$target + 3.0}] $d1_y [track_y $s] $target 0.45]
    pin $s $fx $d1_y m3 [expr {[dict get $bleed_mA A] / 6.0}]
    cuts via3 $fx $d1_y 2 2
}
set vss_port_x [expr {$x - 1.0}]
foreach {name kind w l nf d g s b mA} [concat $cascodes $sinks] {
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $mA $x up 0 vss] + 2.0}]
}
foreach {rname length nx first second rmA} $load_resistors {name kind w l nf d g s b mA} $followers {
    set x [expr {[resistor $rname $length $nx $first $second $rmA [expr {$x + 1.0}] vdd_low] + 1.0}]
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $mA $x up 1 vdd_low] + 4.0}]
}
foreach {name length nx first second mA} $filters {
    set x [expr {[resistor $name $length $nx $first $second $mA [expr {$x + 1.0}]] + 2.0}]
}

# Upper band: the bleed row centred over the pair, the reference's current source to its
# left, the preamp's and the node-C bank to its right
set bleed_p [mos_pitch [dict get $bleed_finger l]]
set row_width [expr {2 * (2 * [llength $bleed_half] + 2) * $bleed_p + 2 * 1.67 + 2 * $bleed_gap + $bleed_p + 1.67}]
set row_left [expr {($pair_left + $pair_right - $row_width) / 2.0}]
lassign $sources rname rkind rw rl rnf rd rg rs rb rmA pname pkind pw pl pnf pd pg ps pb pmA
set rmp_width [expr {2 * ($rnf * [mos_pitch $rl] / 2.0 + 0.835) + 6.0}]
mos $rname $rkind $rw $rl $rnf $rd $rg $rs $rb $rmA [expr {$row_left - $rmp_width - 2.5}] down 0 vdd
set x [expr {[bleed_row $row_left] + 2.5}]
set x [expr {[mos $pname $pkind $pw $pl $pnf $pd $pg $ps $pb $pmA $x down 0 vdd] + 2.5}]
set x [expr {[mos {*}$source_diode $x down 0 vdd] + 2.5}]
set cap_bottom [expr {$upper_bottom + [dict get $bleed_finger w] + 8.0}]
set bank_left $x
foreach {sw w l cap a cb gate} $bank {
    set right [mos $sw nfet $w $l 1 $cb $gate VSS VSS 0 $x down]
    set right [caparray $cap $a 1 1 [expr {$right + 0.6}] $cap_bottom -1 C $cb]
    set x [expr {$right + 2.5}]
}

# caps: the filters under the lower row, their bars facing up; the reference's and the
# node-C cap over the bleed row, clear of the bank
set x $pair_left
set cap_top [expr {$pair_bottom - 1.0}]
foreach {name a nx ny top bottom} $caps_low {
    set x2 [caparray $name $a $nx $ny $x $cap_top 1 $top $bottom]
    foreach item $deep {
        lassign $item d1 d2 dy
        if {$x < $d2 + 1.0 && $d1 < $x2 + 1.0 && $dy < $cap_top} { error "$name lies over a resistor at x=$d1" }
    }
    set x [expr {$x2 + 3.0}]
}
set x [expr {$row_left + 1.0}]
foreach {name a nx ny top bottom} $caps_up {
    set x [expr {[caparray $name $a $nx $ny $x $cap_bottom -1 $top $bottom] + 3.0}]
}
if {$x - 3.0 > $bank_left - 1.0} { error "the caps over the bleed row reach the bank" }

# nets that share a track must not overlap on it
foreach entry $channel {
    if {[llength $entry] < 2 || [lindex $entry 0] eq [lindex $entry 1]} continue
    set spans {}
    foreach net $entry {
        if {[info exists track_span($net)]} {
            set xs [lsort -real $track_span($net)]
            lappend spans [list [lindex $xs 0] [lindex $xs end] $net]
        }
    }
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 0] < [lindex $spans [expr {$i - 1}] 1] + 1.5} {
            error "tracks [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] overlap"
        }
    }
}

# tracks wide enough for their current
foreach {net mA} $track_mA {
    set width [expr {2 * [track_half $net]}]
    if {$width * $width_mA(metal2) < $mA * $margin} { error "track $net is $width um wide for $mA mA" }
}

# the two tracks of a split net joined at the channel's ends
set left 1e9
set right -1e9
foreach net [array names track_span] {
    set left [expr {min($left, [tcl::mathfunc::min {*}$track_span($net)])}]
    set right [expr {max($right, [tcl::mathfunc::max {*}$track_span($net)])}]
}
set k 0
foreach net $split_nets {
    set ends [list [expr {$left - 1.5 - 1.2 * $k}]]
    if {$net in $supplies} { lappend ends [expr {$right + 1.5 + 1.2 * $k}] }
    foreach x $ends {
        set y1 [track_y $net@up]
        set y2 [track_y $net@low]
        via2 $x $y1
        via2 $x $y2
        rect metal3 [expr {$x - 0.4}] [expr {$y2 - 0.25}] [expr {$x + 0.4}] [expr {$y1 + 0.25}]
        lappend stubs [list $net $x [expr {$y2 - 0.25}] [expr {$y1 + 0.25}] 0.4]
        lappend track_span($net@up) $x
        lappend track_span($net@low) $x
    }
    incr k
}

# Metal5 rails over their drops: VSS over the pair and over the cascodes and sinks, one
# piece meeting the other at the port; VDD over the bleed row and the followers, joined
# by a strap across the channel, which also takes the channel's supply tracks.
foreach item $drops {
    lassign $item piece net dx dy
    set rail_net($piece) $net
    if {![info exists rail($piece)]} { set rail($piece) [list $dx $dy $dx $dy] }
    lassign $rail($piece) x1 y1 x2 y2
    set rail($piece) [list [expr {min($x1, $dx)}] [expr {min($y1, $dy)}] [expr {max($x2, $dx)}] [expr {max($y2, $dy)}]]
}
foreach piece [array names rail] {
    lassign $rail($piece) x1 y1 x2 y2
    set rail($piece) [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]
}
lassign $rail(pair) ax1 ay1 ax2 ay2
lassign $rail(vss) bx1 by1 bx2 by2
# the pair's rail runs on over its cascode to meet the other
set ay2 [expr {max($ay2, $by2)}]
set rail(pair) [list $ax1 $ay1 $ax2 $ay2]
set rail(vss) [list $ax2 $by1 $bx2 $by2]
set vss_port_y [expr {(max($ay1, $by1) + min($ay2, $by2)) / 2.0}]
if {max($ay1, $by1) > min($ay2, $by2) - 3.0} { error "the pair's VSS rail and the others' do not meet" }

lassign $rail(vdd_low) fx1 fy1 fx2 fy2
set strap_x1 [expr {max($fx1, ($fx1 + $fx2) / 2.0 - 6.0)}]
set strap_x2 [expr {min($fx2, ($fx1 + $fx2) / 2.0 + 6.0)}]
lassign $rail(vdd) ux1 uy1 ux2 uy2
set rail(vdd) [list $ux1 $uy1 [expr {max($ux2, $strap_x2)}] $uy2]
set rail(vdd_strap) [list $strap_x1 $fy2 $strap_x2 $uy1]
set rail_net(vdd_strap) VDD
foreach net {VDD@up VDD@low} {
    set ty [track_y $net]
    drop VDD [free_x VDD [expr {$strap_x1 + 1.0}] [expr {$strap_x2 - 1.0}] $ty $ty "" $drop_half] $ty m2 vdd_strap
}
# the tab takes both sides' VSS tracks, so the upper band's caps and switches return
# to the rail across the channel rather than round its ends
set ty [track_y VSS@low]
set tab_x [free_x VSS [expr {$bx1 + 2.0}] [expr {$bx2 - 2.0}] $ty $ty "" $drop_half]
drop VSS $tab_x $ty m2 vss
set uy [track_y VSS@up]
set up_x [free_x VSS [expr {$bx1 + 2.0}] [expr {$bx2 - 2.0}] $uy $uy $tab_x $drop_half]
drop VSS $up_x $uy m2 vss
set rail(vss_tab) [list [expr {min($tab_x, $up_x) - 1.5}] $by2 [expr {max($tab_x, $up_x) + 1.5}] [expr {$uy + 1.5}]]
set rail_net(vss_tab) VSS
# The pair's rail also runs over the channel to the upper VSS tracks, with drops from both
# sides' tracks along it, so the upper band's caps and switches return to M1's sources
# across the channel.
set ty_up [track_y VSS@up]
set ty_low [track_y VSS@low]
lassign $rail(pair) ax1 ay1 ax2 ay2
set rail(pair) [list $ax1 $ay1 $ax2 [expr {$ty_up + 1.5}]]
for {set target [expr {$ax1 + 3.0}]} {$target < $ax2 - 3.0} {set target [expr {$target + 12.0}]} {
    foreach ty [list $ty_up $ty_low] {
        if {[catch {free_x VSS [expr {$target - 4.0}] [expr {$target + 4.0}] $ty $ty $target $drop_half} dx]} continue
        drop VSS $dx $ty m2 pair
        lappend track_span([band_net VSS $ty]) $dx
    }
}
foreach piece [array names rail] {
    rect metal5 {*}$rail($piece)
}
foreach a [array names rail] {
    foreach b [array names rail] {
        if {$rail_net($a) eq $rail_net($b)} continue
        lassign $rail($a) x1 y1 x2 y2
        lassign $rail($b) u1 v1 u2 v2
        if {$x1 < $u2 + 1.6 && $u1 < $x2 + 1.6 && $y1 < $v2 + 1.6 && $v1 < $y2 + 1.6} {
            error "metal5 rails $a and $b are too close"
        }
    }
}

# tracks over the span of their stubs, ports labelled on them
foreach net [array names track_span] {
    set xs [lsort -real $track_span($net)]
    set y [track_y $net]
    set h [track_half $net]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $h}]
}
array set diode_of {IBM MDM IBN MDN IMP MDP ICAS MDC1}
foreach net $ports {
    if {$net eq "VDD"} {
        lassign $rail(vdd) x1 y1 x2 y2
        set x0 $drain_x(MDM)
        set y [expr {($y1 + $y2) / 2.0}]
        set layer metal5
    } elseif {$net eq "IN"} {
        lassign $in_port x0 y
        set layer metal4
    } elseif {$net eq "VSS"} {
        set x0 $vss_port_x
        set y $vss_port_y
        set layer metal5
    } elseif {$net in $diode_ports} {
        set x0 $drain_x($diode_of($net))
        set y [track_y $net]
        set layer metal2
    } else {
        set track [expr {$net in $split_nets ? "$net@low" : $net}]
        set x0 [lindex [lsort -real $track_span($track)] 0]
        set y [track_y $track]
        set layer metal2
    }
    box [grid [expr {$x0 - 0.2}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x0 + 0.2}]]um [grid [expr {$y + 0.15}]]um
    label $net c $layer
    port make
}

# write
file mkdir build/layout
cd build/layout
set inc [open tersa_frontend_rgate.inc w]
puts $inc "* Gate resistance of the preamp's M1 seen from IN, an estimate from the layout script's"
puts $inc "* own geometry: R_sheet W / (12 L) for each finger contacted at both ends, plus half of one"
puts $inc "* end's poly contact, mcon and via1, the fingers in parallel, plus the IN stacks and straps."
puts $inc "* Magic's extraction ties each finger's poly to one point, about R_sheet W / (4 L): rgate_lumped."
puts $inc [format "* poly %.1f ohm/sq and poly contact %s ohm a cut from the kit's Magic tech file (sky130A.tech)" \
    $poly_ohm_sq [dict get $contact_ohm licon]]
puts $inc [format "* finger %.1f ohm (lumped %.1f), contacts %.1f ohm, %d fingers, stacks %.3f ohm, straps %.3f ohm" \
    [dict get $rgate finger] [dict get $rgate lumped] [dict get $rgate contact] [dict get $rgate fingers] \
    [dict get $rgate stacks] [dict get $rgate straps]]
puts $inc [format ".param rgate_in = %.3f" [dict get $rgate total]]
puts $inc [format ".param rgate_lumped = %.3f" [dict get $rgate total_lumped]]
close $inc
select top cell
writeall force
gds write tersa_frontend.gds
quit -noprompt
