# tersa_frontend: preamp and reference preamp, drawn from the kit's device generators

# ports of the top cell
set ports {VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VCAS}

# Nets of the reference preamp carry an r in front (rIN is its M1 gate), those of the
# preamp keep their schematic names. w is the total width, as in the schematic.

# transistors: name kind w l nf drain gate source body
set upper_mos {
    rMB   pfet   272   1     16  rD1   VBM    VDD   VDD
    rMP   pfet   20    1     2   rC    VBM    VDD   VDD
    pMB   pfet   1088  1     64  D1    VBMF   VDD   VDD
    pMP   pfet   80    1     8   C     VBMF   VDD   VDD
}
set cascodes {
    pM2   nfet   80    0.5   8   C     VCASF  D1    VSS
    rM2   nfet   20    0.5   2   rC    VCAS   rD1   VSS
}
set sinks {
    pM4   nfet   72    1     8   OUTM  VBN    VSS   VSS
    rM4   nfet   18    1     2   VREF  VBNF   VSS   VSS
}
set followers {
    pM3   lvt    200   0.3   20  VDD   C      OUTM  OUTM
    rM3   lvt    50    0.3   5   VDD   rC     VREF  VREF
}
set tap_switches {
    rST0  nfet   1     0.15  1   VREF  TB0    RFBO  VSS
    rST1A nfet   2     0.15  1   VREF  T0     rN1   VSS
    rST1B nfet   2     0.15  1   rN1   TB1    RFBO  VSS
    rST2A nfet   2     0.15  1   VREF  T1     rN2   VSS
    rST2B nfet   2     0.15  1   rN2   TB2    RFBO  VSS
    rST3A nfet   2     0.15  1   VREF  T2     rN3   VSS
    rST3B nfet   2     0.15  1   rN3   TB3    RFBO  VSS
    rST4  nfet   1     0.15  1   VREF  T3     RFBO  VSS
    pST4  nfet   4     0.15  1   A4    T3     FBO   VSS
    pST3B nfet   8     0.15  1   N3    TB3    FBO   VSS
    pST3A nfet   8     0.15  1   A3    T2     N3    VSS
    pST2B nfet   8     0.15  1   N2    TB2    FBO   VSS
    pST2A nfet   8     0.15  1   A2    T1     N2    VSS
    pST1B nfet   8     0.15  1   N1    TB1    FBO   VSS
    pST1A nfet   8     0.15  1   A1    T0     N1    VSS
    pST0  nfet   4     0.15  1   A0    TB0    FBO   VSS
}

# node-C bank: switch name w l, cap name side, bottom-plate net, gate
set bank {
    pSC0  2  0.15  pCB0  5.29  CB0  TB0
    pSC1  2  0.15  pCB1  4.12  CB1  TB1
    pSC2  2  0.15  pCB2  3.94  CB2  TB2
    pSC3  2  0.15  pCB3  4.15  CB3  TB3
}

# input pair: 20 um fingers of L = 0.5 um, in drain-sharing pairs, a dummy finger at each end
set pair_finger {w 20 l 0.5}
set pair_pattern {A A B A A  A A B A A  A A B A A  A A B A A  A A B A A
                  A A B A A  A A B A A  A A B A A  A A B A A  A A B A A}
set pair_nets {A {D1 IN} B {rD1 rIN}}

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
    pRF     96.8   FBI   IN
    rRFd    97.75  rIN   rF3
    rRFc    97.75  rF2   rF3
    rRFb    97.75  rF2   rF1
    rRFa    97.75  RFBI  rF1
    dummyR  97.75  VSS   VSS
}
set local_nets {rF1 rF2 rF3}

# other resistors: name l strips first-end second-end
set load_resistors {
    pRC   30.1    2  VDD   C
    rRC   123.9   8  VDD   rC
}
set filters {
    pRFP  433     5  VBM   VBMF
    pRFC  433     5  VCAS  VCASF
    rRFN  433     5  VBN   VBNF
    rRO   433     5  VREF  OUTR
}

# MIM caps: name unit-side nx ny top bottom, and the space left before each, which
# puts its two stubs clear of the pins of the row they cross
set caps_low {
    pCFP  23.44   3  3  VDD    VBMF   0
    pCFC  15.68   2  2  VCASF  VSS    7
    rCFN  15.68   2  2  VBNF   VSS    4.5
}
# The upper caps are placed by the x of their top-plate pin from the pair's left edge, so a
# cap that is resized keeps its stubs where they clear the row below.
set caps_up {
    pCC   7.09    1  1  C      VSS    15.085
    rCM   24      1  1  rC     rIN    40.83
    rCO   19.23   2  2  OUTR   VSS    93.995
}

# channel tracks from the top: nets of the upper band only, nets of both bands, nets of
# the lower band only. Supplies and the bank's gates have a track on each side, joined
# at the ends. A group shares one track where its pieces do not overlap.
set channel {
    VDD@up VDD@up VSS@up VSS@up TB0@up TB1@up TB2@up TB3@up {CB0 CB1 CB2 CB3}
    VBM VBMF D1 rD1 C rC rIN
    VCASF VCAS VBNF OUTR T0 T1 T2 T3 IN FBI RFBI FBO RFBO {N1 N2 N3 rN1 rN2 rN3}
    A4 A3 A2 A1 A0 OUTM VREF VBN TB0@low TB1@low TB2@low TB3@low
    VDD@low VDD@low VSS@low VSS@low
}
set supplies {VDD VSS}
set split_nets {VDD VSS TB0 TB1 TB2 TB3}

# geometry
set pin_pitch 0.8
set track_pitch 1.0
set stub_half 0.2

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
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
    return [expr {[llength [track_of $net]] > 1 ? $track_pitch - 0.3 : 0.2}]
}

# a pin: a stack from the given metal up to metal3 at (x, y), then a stub to the net's track
set stubs {}
set deep {}
proc pin {net x y from} {
    global stubs stub_half pin_pitch track_span track_slots channel_top
    set x [grid $x]
    set band [expr {$y > $channel_top ? "up" : "low"}]
    if {[info exists track_slots($net@$band)]} { set net $net@$band }
    set ty [track_y $net]
    set lo [expr {min($y, $ty)}]
    set hi [expr {max($y, $ty)}]
    foreach stub $stubs {
        lassign $stub other ox olo ohi
        set apart [expr {abs($ox - $x)}]
        set joined [expr {$other eq $net && $apart < 0.001}]
        if {!$joined && $apart < $pin_pitch - 0.001 && $lo < $ohi + 0.6 && $olo < $hi + 0.6} {
            error "stub of $net at x=$x clashes with $other at x=$ox"
        }
    }
    lappend stubs [list $net $x $lo $hi]
    if {$from eq "m1"} { via1 $x $y h }
    if {$from ne "m3"} { via2 $x $y }
    rect metal3 [expr {$x - $stub_half}] [expr {$lo - 0.25}] [expr {$x + $stub_half}] [expr {$hi + 0.25}]
    via2 $x $ty
    lappend track_span($net) $x
}

# MOS geometry of the kit's generator: finger pitch, gate-pad and ring offsets
proc mos_pitch {l} { return [expr {$l < 0.19 ? 0.48 : $l + 0.29}] }
proc pad_dy {kind} { return [expr {$kind eq "pfet" ? 0.32 : 0.275}] }
proc ring_dy {kind} { return [expr {$kind eq "pfet" ? 0.83 : 0.785}] }
proc pad_half {l} { return [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}] }
array set generator {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    lvt  sky130_fd_pr__nfet_01v8_lvt
}

# one transistor with its left edge at x, facing the channel; returns the right edge
proc mos {name kind w l nf d g s b x side {dnw 0}} {
    global generator pin_pitch lower_top upper_bottom
    set fw [expr {round($w / $nf * 100.0) / 100.0}]
    set p [mos_pitch $l]
    set ringx [expr {$nf * $p / 2.0 + 0.57}]
    set half_w [expr {$ringx + 0.265}]
    set half_h [expr {$fw / 2.0 + [ring_dy $kind] + 0.265}]
    set margin [expr {$dnw ? 2.6 : 0.0}]
    set dir [expr {$side eq "up" ? 1 : -1}]
    set cx [expr {$x + $margin + $half_w}]
    if {$side eq "up"} {
        set cy [expr {$lower_top - $margin - $half_h}]
        set ring {viagt 100}
    } else {
        set cy [expr {$upper_bottom + $margin + $half_h}]
        set ring {viagb 100}
    }
    gen $generator($kind) $name [list w $fw l $l nf $nf {*}$ring] $cx $cy
    set strip0 [expr {$cx - $nf * $p / 2.0}]

    # pins from the left: source, drain, gate, far gate bar, body
    set pins {}
    set xs [expr {$strip0 - 0.2}]
    # the drain strap sits nearer the gate bar, which leaves room on a 1 um finger
    set sd_far [expr {max($fw / 4.0, 0.3)}]
    set sd_near [expr {max($fw / 4.0, 0.25)}]
    foreach {net parity ys} [list $s 0 [expr {$cy - $dir * $sd_far}] $d 1 [expr {$cy + $dir * $sd_near}]] {
        set px [expr {$xs + [llength $pins] * $pin_pitch}]
        set first [expr {$strip0 + $parity * $p}]
        set last $first
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set sx [expr {$strip0 + $i * $p}]
            via1 $sx $ys v
            set last $sx
        }
        rect metal2 [expr {min($first, $px) - 0.19}] [expr {$ys - 0.19}] [expr {max($last, $px) + 0.19}] [expr {$ys + 0.19}]
        lappend pins [list $net $px $ys m2]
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
        set px [expr {$xs + [llength $pins] * $pin_pitch}]
        via1 $gx0 $yg h
        rect metal2 [expr {min($gx0, $px) - 0.15}] [expr {$yg - 0.15}] [expr {max($gx0, $px) + 0.15}] [expr {$yg + 0.15}]
        lappend pins [list $g $px $yg m2]
    }
    set yr [expr {$cy + $dir * ($fw / 2.0 + [ring_dy $kind])}]
    set px [expr {$xs + [llength $pins] * $pin_pitch}]
    rect metal1 [expr {$cx + $ringx - 0.3}] [expr {$yr - 0.115}] [expr {max($px, $cx + $ringx - 0.3)}] [expr {$yr + 0.115}]
    lappend pins [list $b $px $yr m1]
    foreach pin $pins { pin {*}$pin }
    set right [expr {max($cx + $half_w + $margin, $px + 0.4)}]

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
# by a bar on the side facing the channel. edge is the outer edge of that bar, dir is +1
# where the channel is above. Returns the right edge.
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
    set tx [expr {$x0 + ($nx - 1) * $px - 0.73}]
    set ybar [expr {$edge - $dir * 0.5}]
    rect metal4 [expr {$x0 - 1.73}] $edge [expr {$tx + 1.0}] [expr {$edge - $dir * 1.0}]
    via3 $tx $ybar
    pin $top $tx $ybar m3
    pin $bottom [expr {$tx + 2.0}] [expr {$edge - $dir * 2.0}] m3
    return $x2
}

# input pair with its left edge at x; returns the right edge
proc pair_array {x} {
    global pair_finger pair_pattern pair_nets lower_top
    set fw [dict get $pair_finger w]
    set lp [dict get $pair_finger l]
    set nf [expr {2 * [llength $pair_pattern] + 2}]
    set p [mos_pitch $lp]
    set half_w [expr {$nf * $p / 2.0 + 0.835}]
    set cx [expr {$x + $half_w}]
    set cy [expr {$lower_top - $fw / 2.0 - 0.785 - 0.265}]
    gen sky130_fd_pr__nfet_01v8 pairM1 [list w $fw l $lp nf $nf viagt 100] $cx $cy
    set strip0 [expr {$cx - $nf * $p / 2.0}]
    set gate0 [expr {$strip0 + $p / 2.0}]
    set y_top_gate [expr {$cy + $fw / 2.0 + 0.275}]
    set y_bottom_gate [expr {$cy - $fw / 2.0 - 0.275}]
    set y_ring [expr {$cy + $fw / 2.0 + 0.785}]
    set y_vss [list [expr {$cy + 7.0}] [expr {$cy - 7.0}]]
    set y_drain(A) [expr {$cy + 3.0}]
    set y_drain(B) [expr {$cy - 3.0}]

    # sources on VSS, each pair's drain and both of its gates on its device
    foreach y $y_vss {
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 1 || $i == 0 || $i == $nf} { via1 [expr {$strip0 + $i * $p}] $y v }
        }
        rect metal2 [expr {$strip0 - 0.2}] [expr {$y - 0.5}] [expr {$strip0 + $nf * $p + 0.2}] [expr {$y + 0.5}]
    }
    set k 1
    foreach side $pair_pattern {
        via1 [expr {$strip0 + (2 * $k) * $p}] $y_drain($side) v
        set yg [expr {$side eq "A" ? $y_top_gate : $y_bottom_gate}]
        foreach f [list [expr {2 * $k - 1}] [expr {2 * $k}]] { via1 [expr {$gate0 + $f * $p}] $yg h }
        incr k
    }
    foreach {side yg} [list A $y_top_gate B $y_bottom_gate] {
        rect metal2 [expr {$strip0 + 2 * $p - 0.2}] [expr {$y_drain($side) - 0.3}] \
            [expr {$strip0 + ($nf - 2) * $p + 0.2}] [expr {$y_drain($side) + 0.3}]
        rect metal2 [expr {$gate0 + $p - 0.2}] [expr {$yg - 0.19}] [expr {$gate0 + ($nf - 2) * $p + 0.2}] [expr {$yg + 0.19}]
    }

    # dummy gates to the ring
    foreach f [list 0 [expr {$nf - 1}]] {
        set gx [expr {$gate0 + $f * $p}]
        rect metal1 [expr {$gx - [pad_half $lp]}] [expr {$y_top_gate - 0.115}] [expr {$gx + [pad_half $lp]}] [expr {$y_ring + 0.115}]
    }

    # pins in groups along the row, the ring's at both ends
    lassign [dict get $pair_nets A] drainA gateA
    lassign [dict get $pair_nets B] drainB gateB
    for {set group 0} {$group < 5} {incr group} {
        set gx [expr {$strip0 + 3.0 + $group * 16.0}]
        pin $gateA $gx $y_top_gate m2
        pin $drainA [expr {$gx + 0.8}] $y_drain(A) m2
        pin VSS [expr {$gx + 1.6}] [lindex $y_vss 0] m2
        pin $drainB [expr {$gx + 2.4}] $y_drain(B) m2
        pin $gateB [expr {$gx + 3.2}] $y_bottom_gate m2
        pin VSS [expr {$gx + 4.0}] [lindex $y_vss 1] m2
    }
    foreach rx [list [expr {$strip0 - 0.2}] [expr {$strip0 + $nf * $p + 0.2}]] { pin VSS $rx $y_ring m1 }
    return [expr {$cx + $half_w}]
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
proc resistor {name length nx first second x} {
    global lower_top deep
    if {$nx == 1} {
        lassign [strip $name $length [expr {$x + 0.7}] $lower_top] ytop ybottom
        pin $second [expr {$x + 0.3}] $ytop m1
        pin $first [expr {$x + 1.1}] $ybottom m1
        lappend deep [list $x [expr {$x + 1.4}] [expr {$ybottom - 1.1}]]
        return [expr {$x + 1.4}]
    }
    lassign [snake $name $length $nx [expr {$x + 0.7}] $lower_top] ax ay bx by
    pin $first [expr {$ax + 0.4}] $ay m1
    pin $second [expr {$bx + ($nx % 2 ? -0.4 : 0.4)}] $by m1
    lappend deep [list $x [expr {$bx + 0.7}] [expr {min($ay, $by) - 1.1}]]
    return [expr {$bx + 0.7}]
}

load tersa_frontend -force
snap internal

# lower band: tap switches at the attenuator, the matched array, the input pair with its
# cascodes beside it, followers with their loads, sinks and the bias filters
set x 0.0
foreach {name kind w l nf d g s b} $tap_switches {
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $x up] + 1.0}]
}
set x [expr {[matched_array [expr {$x + 2.0}]] + 3.0}]
set pair_left $x
set x [expr {[pair_array $x] + 2.0}]
foreach {name kind w l nf d g s b} $cascodes {
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $x up] + 2.0}]
}
foreach {rname length nx first second} $load_resistors {name kind w l nf d g s b} $followers {
    set x [expr {[resistor $rname $length $nx $first $second [expr {$x + 1.0}]] + 1.0}]
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $x up 1] + 4.0}]
}
foreach {name kind w l nf d g s b} $sinks {
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $x up] + 2.0}]
}
foreach {name length nx first second} $filters {
    set x [expr {[resistor $name $length $nx $first $second [expr {$x + 1.0}]] + 2.0}]
}

# filter caps under the lower row, their bars facing up
set x $pair_left
set cap_top [expr {$lower_top - 25.0}]
foreach {name a nx ny top bottom space} $caps_low {
    set x1 [expr {$x + $space}]
    set x2 [caparray $name $a $nx $ny $x1 $cap_top 1 $top $bottom]
    foreach item $deep {
        lassign $item d1 d2 dy
        if {$x1 < $d2 + 1.0 && $d1 < $x2 + 1.0 && $dy < $cap_top} { error "$name lies over a resistor at x=$d1" }
    }
    set x [expr {$x2 + 3.0}]
}

# upper band: the reference preamp's bleed and source, then over the pair the preamp's
# and the node-C bank; above them the bank's caps, the node-C cap, the reference's
# Miller cap and the OUTR filter
set x [expr {$pair_left - 30.0}]
foreach {name kind w l nf d g s b} $upper_mos {
    if {$name eq "pMB"} { set x [expr {max($x, $pair_left)}] }
    set x [expr {[mos $name $kind $w $l $nf $d $g $s $b $x down] + 2.5}]
}
set cap_bottom [expr {$upper_bottom + 22.0}]
# the bank starts clear of the follower's gate stub below
set x [expr {$x + 1.0}]
foreach {sw w l cap a cb gate} $bank {
    set right [mos $sw nfet $w $l 1 $cb $gate VSS VSS $x down]
    set right [caparray $cap $a 1 1 [expr {$right + 0.6}] $cap_bottom -1 C $cb]
    set x [expr {$right + 2.5}]
}
foreach {name a nx ny top bottom pin} $caps_up {
    set left [expr {$pair_left + $pin - ($nx - 1) * ($a + 1.86) - $a / 2.0 - 0.2}]
    caparray $name $a $nx $ny $left $cap_bottom -1 $top $bottom
}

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
        lappend track_span($net@up) $x
        lappend track_span($net@low) $x
    }
    incr k
}

# tracks over the span of their stubs, ports labelled on them
foreach net [array names track_span] {
    set xs [lsort -real $track_span($net)]
    set y [track_y $net]
    set h [track_half $net]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $h}]
}
foreach net $ports {
    set track [expr {$net in $split_nets ? "$net@low" : $net}]
    set x0 [lindex [lsort -real $track_span($track)] 0]
    set y [track_y $track]
    box [grid [expr {$x0 - 0.2}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x0 + 0.2}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal2
    port make
}

# write
file mkdir build/layout
cd build/layout
select top cell
writeall force
gds write tersa_frontend.gds
quit -noprompt
