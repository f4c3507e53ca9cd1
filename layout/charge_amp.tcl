# charge_amp: the OTA with its feedback array, reset switch and boost timing, placed and wired by hand

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc hline {layer x0 x1 y half} {
    paint_box $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vline {layer x y0 y1 half} {
    paint_box $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via centred on (x, y) from metal `level` to the one above
proc via {level x y} {
    if {$level == 1} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        foreach layer [list metal$level metal[expr {$level + 1}]] {
            paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Tap: contact area, diffusion 0.07 around it
proc tap {contact diffusion x0 y0 x1 y1} {
    paint_box $diffusion [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    paint_box $contact $x0 $y0 $x1 $y1
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}


# The generator leaves out the poly between a snake's last finger and its end
# contact (it pops the box before painting it), so that end is open and its
# contact sits inside the SalBlock. Paint the missing 0.13 um link in the
# device cell, as the front end has it, and return the end contact relative
# to the snake's origin.
proc snake_link {name fingers parent} {
    select cell $name
    set device [instance list celldef]
    load $device
    box 0 0 0 0
    findlabel R2
    set x [lindex [box values] 0]
    set y [lindex [box values] 1]
    if {$fingers % 2} {
        paint_box poly [expr {$x - 0.25}] [expr {$y - 0.28}] [expr {$x + 0.25}] [expr {$y - 0.15}]
    } else {
        paint_box poly [expr {$x - 0.25}] [expr {$y + 0.15}] [expr {$x + 0.25}] [expr {$y + 0.28}]
    }
    load $parent
    return [list $x $y]
}


# ota: two-stage Miller OTA with its hv bias and sink, Cc, and the switched Cc_boost


# Generated devices are placed by their own origin, not by their bounding box
proc ota_place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set cell [instance list celldef]
    delete
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}


proc ota_tap_row {contact diffusion x0 x1 y} {
    tap $contact $diffusion $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
}

# A row of 10 um fingers with gate contacts below, between two tap rows
# 5.825 um above and below its origin. segments pairs a device code with a
# finger count, code d being a dummy: its gate drops to the lower tap row,
# like every strip beside it rises to the upper one. The fingers of a device
# are joined by a bar, tapped to a Metal2 line under it, and its drains get
# a via at the height that drains gives for the code.
proc ota_row {name device x y pitch length segments drains} {
    set codes {}
    foreach {code count} $segments {
        lappend codes {*}[lrepeat $count $code]
    }
    set fingers [llength $codes]
    ota_place $name $device $x $y w 10 l $length nf $fingers topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0

    set left [expr {$x - $fingers * $pitch / 2.0}]
    set pad [expr {$length / 2.0 - 0.02}]
    set start 0
    for {set k 0} {$k < $fingers} {incr k} {
        set code [lindex $codes $k]
        set gate [expr {$left + ($k + 0.5) * $pitch}]
        if {$k > 0 && [lindex $codes [expr {$k - 1}]] ne $code} {
            set start $k
        }

        # strip on the left of this finger
        set strip [expr {$left + $k * $pitch}]
        if {$code ne "d" && ($k - $start) % 2} {
            via 1 $strip [expr {$y + [dict get $drains $code]}]
        } else {
            vline metal1 $strip [expr {$y + 4.9}] [expr {$y + 5.825}] 0.13
        }

        if {$code eq "d"} {
            paint_box metal1 [expr {$gate - $pad}] [expr {$y - 5.825}] [expr {$gate + $pad}] [expr {$y - 5.045}]
            continue
        }
        paint_box metal1 [expr {$gate - $pad}] [expr {$y - 5.345}] [expr {$gate + $pad}] [expr {$y - 5.045}]
        via 1 $gate [expr {$y - 5.195}]
        if {[lindex $codes [expr {$k + 1}]] eq $code} {
            paint_box metal1 $gate [expr {$y - 5.345}] [expr {$gate + $pitch}] [expr {$y - 5.045}]
            paint_box metal2 $gate [expr {$y - 5.345}] [expr {$gate + $pitch}] [expr {$y - 5.045}]
        }
    }

    # last strip, after a dummy
    set right [expr {$left + $fingers * $pitch}]
    vline metal1 $right [expr {$y + 4.9}] [expr {$y + 5.825}] 0.13

    # Both end strips also drop to the lower tap row through the dummies'
    # gate contacts, so that the tap rows are joined in metal, not only
    # through the substrate or well.
    paint_box metal1 [expr {$left - 0.13}] [expr {$y - 5.825}] [expr {$left + $pitch / 2.0 + $pad}] [expr {$y - 5.045}]
    paint_box metal1 [expr {$right - $pitch / 2.0 - $pad}] [expr {$y - 5.825}] [expr {$right + 0.13}] [expr {$y - 5.045}]
    foreach x [list $left $right] {
        vline metal1 $x [expr {$y - 5.1}] [expr {$y - 4.8}] 0.13
    }
}

proc ota_row_strip {x pitch fingers k} {
    expr {$x + ($k - $fingers / 2.0) * $pitch}
}

proc ota_row_gate {x pitch fingers k} {
    expr {$x + ($k + 0.5 - $fingers / 2.0) * $pitch}
}

proc draw_ota {} {
    load ota
    units microns
    set width 172.0
    set height 80.1
    set pair_x 158.0
    set pair_y 60.5
    set pair_pitch 1.88
    set switch_x 4.6

    # hv block: four rows of 10 x 4 um fingers at one pitch, with a tap row
    # between each pair. M0 and M5 sit in the middle of the third row, M7 takes
    # its ends and the other rows, centred on M0.
    set hv_x 86.0
    set hv_pitch 4.38
    for {set k 0} {$k <= 4} {incr k} {
        set tap_y($k) [expr {1.0 + 11.65 * $k}]
        set row_y($k) [expr {$tap_y($k) + 5.825}]
    }
    set segments(0) {d 1 7 26 d 1}
    set segments(1) {d 1 7 24 d 1}
    set segments(2) {d 1 7 2 d 1 5 12 d 1 0 4 d 1 5 12 d 1 7 2 d 1}
    set segments(3) {d 1 7 26 d 1}
    set drains {7 3.5 5 2.0 0 -4.2}
    foreach k {0 1 2 3} {
        set fingers($k) 0
        foreach {code count} $segments($k) {
            incr fingers($k) $count
        }
        ota_row HV$k sg13_hv_nmos $hv_x $row_y($k) $hv_pitch 4 $segments($k) $drains
        set row_left($k) [ota_row_strip $hv_x $hv_pitch $fingers($k) 0]
        set row_right($k) [ota_row_strip $hv_x $hv_pitch $fingers($k) $fingers($k)]
    }
    set wide_left [expr {$row_left(2) - 0.1}]

    # hv taps, each as wide as the wider row it serves
    foreach k {0 1 2 3 4} row {0 0 2 2 3} {
        ota_tap_row hvpsc hvpsd [expr {$row_left($row) - 0.1}] [expr {$row_right($row) + 0.1}] $tap_y($k)
    }

    # VSS: bottom rail, left strap, middle taps out to the strap
    paint_box metal1 0 0 $width [expr {$tap_y(0) + 0.18}]
    paint_box metal1 0 0 1.0 50.38
    foreach k {2 3} {
        hline metal1 0 $wide_left $tap_y($k) 0.18
    }

    # SINK: M7 gates on both sides of each row, two trunks through the pockets
    set sink_left [ota_row_gate $hv_x $hv_pitch $fingers(2) 1]
    set sink_right [ota_row_gate $hv_x $hv_pitch $fingers(2) 36]
    foreach k {0 1 3} {
        hline metal2 [expr {$sink_left - 0.2}] [expr {$sink_right + 0.2}] [expr {$row_y($k) - 5.195}] 0.15
    }
    hline metal2 [expr {$sink_left - 0.2}] [ota_row_gate $hv_x $hv_pitch $fingers(2) 2] [expr {$row_y(2) - 5.195}] 0.15
    hline metal2 [ota_row_gate $hv_x $hv_pitch $fingers(2) 35] [expr {$sink_right + 0.2}] [expr {$row_y(2) - 5.195}] 0.15
    foreach x [list $sink_left $sink_right] {
        vline metal3 $x [expr {$row_y(0) - 5.395}] [expr {$row_y(3) - 4.995}] 0.2
        foreach k {0 1 2 3} {
            via 2 $x [expr {$row_y($k) - 5.195}]
        }
    }

    # IBIAS: M5 and M0 gates on one line, M0 drains down to it
    set bias_y [expr {$row_y(2) - 5.195}]
    set bias_left [expr {[ota_row_gate $hv_x $hv_pitch $fingers(2) 4] - 1.98}]
    hline metal2 $bias_left [expr {[ota_row_gate $hv_x $hv_pitch $fingers(2) 33] + 1.98}] $bias_y 0.15
    foreach k {18 20} {
        vline metal2 [ota_row_strip $hv_x $hv_pitch $fingers(2) $k] [expr {$bias_y - 0.15}] [expr {$row_y(2) - 4.05}] 0.15
    }

    # OUT: a bus on every row, trunks between them
    foreach k {0 1 3} {
        hline metal2 $row_left($k) $row_right($k) [expr {$row_y($k) + 3.5}] 0.3
    }
    set out_y [expr {$row_y(2) + 3.5}]
    hline metal2 [expr {$switch_x - 0.15}] $width $out_y 0.3
    foreach x {40.0 130.0} {
        vline metal3 $x [expr {$row_y(0) + 3.3}] [expr {$row_y(3) + 3.7}] 0.2
        foreach k {0 1 2 3} {
            via 2 $x [expr {$row_y($k) + 3.5}]
        }
    }

    # TAIL: M5 drains, up to the pair
    set tail_x [expr {$pair_x - $pair_pitch}]
    set tail_y [expr {$row_y(2) + 2.0}]
    hline metal2 [expr {[ota_row_strip $hv_x $hv_pitch $fingers(2) 5] - 0.15}] [expr {$tail_x + 0.15}] $tail_y 0.3
    via 2 $tail_x $tail_y

    # RSINK, a 14-finger snake in the pocket left of the lower rows. Magic
    # extracts the centre line with its bends, so 8.1 um fingers give 120.04 um.
    set snake_x 16.23
    set snake_y 18.13
    ota_place RSINK rppd $snake_x $snake_y w 0.5 l 8.1 nx 14 snake 1 bar 0 guard 0 vias 0
    set end [snake_link RSINK 14 ota]
    set end_y [expr {$snake_y + [lindex $end 1]}]
    foreach side {-1 1} {
        set x [expr {$snake_x + $side * [lindex $end 0]}]
        paint_box metal1 [expr {$x - 0.2}] [expr {$end_y - 0.2}] [expr {$x + 0.2}] [expr {$end_y + 0.2}]
        via 1 $x $end_y
        set end_x($side) $x
    }
    # SINK end down to the M7 gate line of the row below
    paint_box metal2 [expr {$sink_left - 0.2}] [expr {$row_y(1) - 5.345}] [expr {$end_x(-1) + 0.15}] $end_y
    # IBIAS end up to the bias line, and out to the left edge over the tap row
    vline metal2 $end_x(1) $end_y [expr {$bias_y + 0.15}] 0.15
    hline metal2 0 [expr {$end_x(1) + 0.15}] $tap_y(2) 0.15

    # Input pair: dummy A B B A dummy, tails shared, in a closed VSS ring
    ota_place PAIR sg13_lv_nmos $pair_x $pair_y w 7.5 l 1.5 nf 6 topc 1 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    for {set k 0} {$k < 6} {incr k} {
        set gate($k) [ota_row_gate $pair_x $pair_pitch 6 $k]
    }
    for {set k 0} {$k <= 6} {incr k} {
        set strip($k) [ota_row_strip $pair_x $pair_pitch 6 $k]
    }
    foreach k {0 5} {
        paint_box metal1 [expr {$gate($k) - 0.73}] [expr {$pair_y + 3.89}] [expr {$gate($k) + 0.73}] [expr {$pair_y + 4.6}]
        paint_box metal1 [expr {$gate($k) - 0.73}] [expr {$pair_y - 4.6}] [expr {$gate($k) + 0.73}] [expr {$pair_y - 3.89}]
    }
    # INN on the top contacts of A, out to the right edge on Metal2
    set inn_y [expr {$pair_y + 4.04}]
    foreach k {1 4} {
        paint_box metal1 [expr {$gate($k) - 0.73}] [expr {$pair_y + 3.89}] [expr {$gate($k) + 0.73}] [expr {$pair_y + 4.19}]
        via 1 $gate($k) $inn_y
    }
    hline metal2 [expr {$gate(1) - 0.15}] $width $inn_y 0.15
    # INP on the bottom contacts of B, down to the bottom edge on Metal3
    set inp_y [expr {$pair_y - 4.04}]
    paint_box metal1 [expr {$gate(2) - 0.73}] [expr {$pair_y - 4.19}] [expr {$gate(3) + 0.73}] [expr {$pair_y - 3.89}]
    via 1 $pair_x $inp_y
    vline metal2 $pair_x [expr {$pair_y - 4.8}] $inp_y 0.15
    via 2 $pair_x [expr {$pair_y - 4.6}]
    vline metal3 $pair_x 0.45 [expr {$pair_y - 4.6}] 0.15
    via 2 $pair_x 0.45
    vline metal2 $pair_x 0 0.45 0.15
    # MIR, TAIL and N1 buses across the strips
    hline metal2 [expr {$strip(0) - 0.15}] [expr {$strip(6) + 0.15}] [expr {$pair_y + 0.5}] 0.2
    foreach k {0 1 5 6} {
        via 1 $strip($k) [expr {$pair_y + 0.5}]
    }
    hline metal2 [expr {$strip(2) - 0.15}] [expr {$strip(4) + 0.15}] [expr {$pair_y - 1.5}] 0.2
    foreach k {2 4} {
        via 1 $strip($k) [expr {$pair_y - 1.5}]
    }
    via 1 $strip(3) [expr {$pair_y + 2.0}]
    via 2 $strip(3) [expr {$pair_y + 2.0}]
    via 2 $tail_x [expr {$pair_y - 1.5}]
    vline metal3 $tail_x $tail_y [expr {$pair_y - 1.5}] 0.15
    set mir_x $strip(5)
    via 2 $mir_x [expr {$pair_y + 0.5}]
    # ring
    set ring_x0 [expr {$pair_x - 6.64}]
    set ring_x1 [expr {$pair_x + 6.64}]
    set ring_y0 [expr {$pair_y - 4.75}]
    set ring_y1 [expr {$pair_y + 4.75}]
    foreach y [list $ring_y0 $ring_y1] {
        tap psc psd [expr {$ring_x0 - 0.18}] [expr {$y - 0.18}] [expr {$ring_x1 + 0.18}] [expr {$y + 0.18}]
    }
    foreach x [list $ring_x0 $ring_x1] {
        tap psc psd [expr {$x - 0.18}] [expr {$ring_y0 - 0.18}] [expr {$x + 0.18}] [expr {$ring_y1 + 0.18}]
    }
    # VSS strap down the right pocket to the middle row's top tap
    hline metal1 $ring_x1 166.3 $ring_y0 0.18
    paint_box metal1 165.8 $tap_y(3) 166.3 $ring_y0

    # PMOS: M6 in two rows and the mirror beside the upper one, all in one
    # well, with tap rows at 56.1, 67.75 and 79.4, the last under the VDD rail
    set m6_x 95.0
    set upper_y 73.575
    set lower_y 61.925
    paint_box nwell 71.0 55.6 121.0 79.95
    paint_box nwell 121.0 67.1 168.6 79.95
    ota_row M6A sg13_lv_pmos $m6_x $lower_y 0.88 0.5 {d 1 6 50 d 1} {6 2.0}
    ota_row M6B sg13_lv_pmos $m6_x $upper_y 0.88 0.5 {d 1 6 50 d 1} {6 2.0}
    set m6_left [ota_row_strip $m6_x 0.88 52 0]
    set m6_right [ota_row_strip $m6_x 0.88 52 52]
    ota_tap_row nsc nsd [expr {$m6_left - 0.22}] [expr {$m6_right + 0.22}] 56.1
    ota_tap_row nsc nsd [expr {$m6_left - 0.22}] 167.78 67.75
    ota_tap_row nsc nsd [expr {$m6_left - 0.22}] 167.78 79.4

    # VDD: top rail, well taps joined at both ends of M6, left strap
    paint_box metal1 0 78.9 $width $height
    hline metal1 70.45 119.25 56.1 0.18
    paint_box metal1 70.45 56.1 70.95 79.4
    paint_box metal1 118.75 56.1 119.25 79.4
    paint_box metal1 0 57.72 1.0 $height

    # N1 along M6's gate lines, risers at both ends
    set n1_left 69.5
    set n1_right 120.0
    foreach y [list $lower_y $upper_y] {
        hline metal2 [expr {$n1_left - 0.2}] [expr {$n1_right + 0.2}] [expr {$y - 5.195}] 0.15
        via 2 $n1_left [expr {$y - 5.195}]
        via 2 $n1_right [expr {$y - 5.195}]
    }
    vline metal3 $n1_left [expr {$lower_y - 5.395}] [expr {$upper_y - 4.995}] 0.15
    vline metal3 $n1_right [expr {$lower_y - 5.395}] $upper_y 0.15

    # OUT from M6's drains down to the hv rows
    foreach y [list $lower_y $upper_y] {
        hline metal2 67.2 118.2 [expr {$y + 2.0}] 0.3
    }
    foreach x {67.5 106.0} {
        vline metal3 $x [expr {$row_y(0) + 3.3}] [expr {$upper_y + 2.2}] 0.2
        foreach k {0 1 2 3} {
            via 2 $x [expr {$row_y($k) + 3.5}]
        }
        via 2 $x [expr {$lower_y + 2.0}]
        via 2 $x [expr {$upper_y + 2.0}]
    }

    # Mirror: dummy, then A BB AA .. BB A for M3 and M4, then dummy. Every
    # drain strip of M3 (MIR) lies symmetric about the centre, and so does
    # every drain strip of M4 (N1); the outer strips are MIR, on both sides
    # of each dummy.
    set mirror_x $pair_x
    set mirror_pitch 0.88
    ota_place MIRROR sg13_lv_pmos $mirror_x $upper_y w 10 l 0.5 nf 22 topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    set gate_y [expr {$upper_y - 5.195}]
    for {set k 0} {$k < 22} {incr k} {
        set x [ota_row_gate $mirror_x $mirror_pitch 22 $k]
        if {$k == 0 || $k == 21} {
            paint_box metal1 [expr {$x - 0.23}] 67.75 [expr {$x + 0.23}] [expr {$upper_y - 5.045}]
        } else {
            hline metal1 [expr {$x - 0.23}] [expr {$x + 0.23}] $gate_y 0.15
            via 1 $x $gate_y
        }
    }
    hline metal1 [ota_row_gate $mirror_x $mirror_pitch 22 1] [ota_row_gate $mirror_x $mirror_pitch 22 20] $gate_y 0.15
    # MIR plate over the gate bar and the lower half of the drains
    paint_box metal2 [expr {[ota_row_strip $mirror_x $mirror_pitch 22 0] - 0.15}] [expr {$gate_y - 0.15}] \
        [expr {[ota_row_strip $mirror_x $mirror_pitch 22 22] + 0.15}] 70.8
    set n1_y $upper_y
    hline metal2 [expr {$n1_right - 0.2}] [expr {[ota_row_strip $mirror_x $mirror_pitch 22 19] + 0.15}] $n1_y 0.25
    for {set k 0} {$k <= 22} {incr k} {
        set x [ota_row_strip $mirror_x $mirror_pitch 22 $k]
        set role [expr {$k == 0 || $k == 22 ? 0 : ($k - 1) % 4}]
        switch $role {
            0 {via 1 $x 69.8}
            2 {via 1 $x $n1_y}
            default {vline metal1 $x [expr {$upper_y + 4.9}] 79.4 0.13}
        }
    }
    via 2 $n1_right $n1_y
    vline metal3 $pair_x [expr {$pair_y + 2.0}] $n1_y 0.15
    via 2 $pair_x $n1_y
    vline metal3 $mir_x [expr {$pair_y + 0.5}] 69.8 0.15
    via 2 $mir_x 69.8

    # Cc_boost and Cc, their top plates (N1) joined on TopMetal1
    set boost_x 24.7
    set boost_y 64.2
    set miller_x 55.0
    set miller_y 67.9
    ota_place XCB cap_cmim $boost_x $boost_y w 28.2 l 28.2 guard 0
    ota_place XCC cap_cmim $miller_x $miller_y w 20.8 l 20.8 guard 0
    paint_box metal6 [expr {$boost_x + 12.0}] 62.0 [expr {$miller_x - 8.0}] 66.0
    paint_box metal6 [expr {$miller_x + 8.0}] 61.5 71.0 64.5
    via 3 $n1_left 63.0
    paint_box metal5 69.0 62.5 70.0 63.5
    paint_box via4 69.4 62.9 69.6 63.1
    paint_box via5 69.19 62.69 69.81 63.31
    # Cc's bottom plate (OUT) from its right margin to the OUT trunk
    paint_box metal4 65.45 57.8 67.7 60.2
    foreach y {58.2 58.7 59.2 59.7} {
        paint_box via4 65.6 [expr {$y - 0.1}] 65.8 [expr {$y + 0.1}]
    }
    via 3 67.5 59.0

    # Boost switches left of Cc_boost: XMBN over a VSS tap, XMBP in its own well
    set switch_n_y 52.0
    set switch_p_y 56.0
    ota_place XMBN sg13_lv_nmos $switch_x $switch_n_y w 2 l 0.13 nf 2 topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    ota_place XMBP sg13_lv_pmos $switch_x $switch_p_y w 2 l 0.13 nf 4 topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    ota_tap_row psc psd 1.2 8.0 50.2
    hline metal1 0 1.3 50.2 0.18
    paint_box nwell 1.8 54.6 7.4 58.45
    ota_tap_row nsc nsd 2.2 7.0 57.9
    hline metal1 0 2.3 57.9 0.18
    # gates, BST and BSTB out to the left edge
    set bst_y [expr {$switch_n_y - 1.195}]
    set bstb_y [expr {$switch_p_y - 1.195}]
    hline metal1 [expr {$switch_x - 0.385}] [expr {$switch_x + 0.385}] $bst_y 0.15
    hline metal1 [expr {$switch_x - 0.895}] [expr {$switch_x + 0.895}] $bstb_y 0.15
    foreach y [list $bst_y $bstb_y] {
        via 1 $switch_x $y
        hline metal2 0 [expr {$switch_x + 0.15}] $y 0.15
    }
    # OUT on the inner strips, riser from the middle hv row
    foreach side {-1 1} {
        via 1 [expr {$switch_x + $side * 0.51}] [expr {$switch_p_y - 0.3}]
    }
    hline metal2 [expr {$switch_x - 0.66}] [expr {$switch_x + 0.66}] [expr {$switch_p_y - 0.3}] 0.15
    via 1 $switch_x [expr {$switch_n_y - 0.3}]
    vline metal3 $switch_x $out_y [expr {$switch_p_y - 0.3}] 0.15
    via 2 $switch_x $out_y
    via 2 $switch_x [expr {$switch_n_y - 0.3}]
    via 2 $switch_x [expr {$switch_p_y - 0.3}]
    # CBX on the other strips, over to Cc_boost's bottom plate on Metal4
    set cbx_x [expr {$switch_x + 1.3}]
    foreach side {-1 1} {
        via 1 [expr {$switch_x + $side * 0.51}] [expr {$switch_n_y + 0.6}]
    }
    foreach side {-2 0 2} {
        via 1 [expr {$switch_x + $side * 0.51}] [expr {$switch_p_y + 0.6}]
    }
    hline metal2 [expr {$switch_x - 0.66}] [expr {$cbx_x + 0.2}] [expr {$switch_n_y + 0.6}] 0.15
    hline metal2 [expr {$switch_x - 1.17}] [expr {$cbx_x + 0.2}] [expr {$switch_p_y + 0.6}] 0.15
    vline metal3 $cbx_x [expr {$switch_n_y + 0.6}] [expr {$switch_p_y + 0.6}] 0.15
    via 2 $cbx_x [expr {$switch_n_y + 0.6}]
    via 2 $cbx_x [expr {$switch_p_y + 0.6}]
    via 3 $cbx_x [expr {$switch_p_y + 0.6}]
    paint_box metal4 [expr {$cbx_x - 0.2}] 56.2 10.5 58.0
    foreach y {56.6 57.1 57.6} {
        paint_box via4 10.2 [expr {$y - 0.1}] 10.4 [expr {$y + 0.1}]
    }

    # Ports
    pin VDD 1 metal1 0 78.9 1.0 $height
    pin VSS 2 metal1 0 0 1.0 1.0
    pin INN 3 metal2 [expr {$width - 0.4}] [expr {$inn_y - 0.15}] $width [expr {$inn_y + 0.15}]
    pin INP 4 metal2 [expr {$pair_x - 0.15}] 0 [expr {$pair_x + 0.15}] 0.3
    pin OUT 5 metal2 [expr {$width - 0.4}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]
    pin IBIAS 6 metal2 0 [expr {$tap_y(2) - 0.15}] 0.4 [expr {$tap_y(2) + 0.15}]
    pin BST 7 metal2 0 [expr {$bst_y - 0.15}] 0.4 [expr {$bst_y + 0.15}]
    pin BSTB 8 metal2 0 [expr {$bstb_y - 0.15}] 0.4 [expr {$bstb_y + 0.15}]
}


# Feedback capacitor Cf: 16 cap_cmim units inside a ring of 20 dummy units


# Vias centred on (x, y) from metal `top` down to metal `bottom`, with 0.4 um landing pads
proc feedback_array_stack {x y top bottom} {
    for {set level [expr {$top - 1}]} {$level >= $bottom} {incr level -1} {
        paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level > $bottom} {
            paint_box m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc feedback_array_active {column row} {
    expr {$column >= 1 && $column <= 4 && $row >= 1 && $row <= 4}
}

proc draw_feedback_array {} {
    load feedback_array

    # The 1.2 um gap between bottom plates takes COL's TopVia1 at a corner,
    # and the 2.8 um gap between top plates keeps TopMetal1's 1.64 um spacing.
    set pitch 7.4
    set gap 1.2
    set size [expr {5 * $pitch + 6.2}]

    # units on a 6 x 6 grid
    set unit 0
    set dummy 0
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            box values ${x}um ${y}um ${x}um ${y}um
            if {[feedback_array_active $column $row]} {
                magic::gencell sg13g2::cap_cmim CF$unit w 5 l 5 guard 0
                incr unit
            } else {
                magic::gencell sg13g2::cap_cmim CD$dummy w 5 l 5 guard 0
                incr dummy
            }
        }
    }

    # plate straps between like neighbours
    # The COL drop's patch replaces the four straps around it, which would leave
    # TopMetal1 notches narrower than 1.64 um.
    set hub {1,2 2,2 1,3 2,3}
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set active [feedback_array_active $column $row]
            set x [expr {$column * $pitch + 3.1}]
            set y [expr {$row * $pitch + 3.1}]
            foreach {east north} {1 0 0 1} {
                set next_column [expr {$column + $east}]
                set next_row [expr {$row + $north}]
                if {$next_column > 5 || $next_row > 5} continue
                if {[feedback_array_active $next_column $next_row] != $active} continue
                if {"$column,$row" in $hub && "$next_column,$next_row" in $hub} continue

                if {$east} {
                    set strap [list [expr {$x + 1.9}] [expr {$y - 0.82}] [expr {$x + $pitch - 1.9}] [expr {$y + 0.82}]]
                } else {
                    set strap [list [expr {$x - 0.82}] [expr {$y + 1.9}] [expr {$x + 0.82}] [expr {$y + $pitch - 1.9}]]
                }
                paint_box m6 {*}$strap
                paint_box m5 {*}$strap

                # dummy top plate to bottom plate, in the gap outside the MIM
                if {!$active} {
                    set via_x [expr {$x + $east * $pitch / 2}]
                    set via_y [expr {$y + $north * $pitch / 2}]
                    paint_box via5 [expr {$via_x - 0.31}] [expr {$via_y - 0.31}] [expr {$via_x + 0.31}] [expr {$via_y + 0.31}]
                }
            }
        }
    }

    # COL drop where the hub's four units meet
    set x [expr {2 * $pitch - $gap / 2}]
    set y [expr {3 * $pitch - $gap / 2}]
    # overlaps each plate corner by 1.2 um, so the joints keep TopMetal1's width
    paint_box m6 [expr {$x - 2.6}] [expr {$y - 2.6}] [expr {$x + 2.6}] [expr {$y + 2.6}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    # COL crosses the whole array on Metal2, so the OTA joins it at the left edge
    # and the column at the right
    feedback_array_stack $x $y 5 2
    paint_box m2 0 [expr {$y - 0.2}] $size [expr {$y + 0.2}]
    pin COL 1 m2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]

    # OUT drop one pitch lower, on a Metal5 patch across four bottom plate corners,
    # and out through the bottom edge over the VSS rail
    set y [expr {2 * $pitch - $gap / 2}]
    paint_box m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    feedback_array_stack $x $y 5 2
    paint_box m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin OUT 2 m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4

    # VSS rail with a substrate tie, fed from the ring under two corner dummies' plate margins
    paint_box m1 0 0 $size 1.0
    paint_box ptap 0.3 0.27 [expr {$size - 0.3}] 0.73
    paint_box ptapc 0.4 0.42 [expr {$size - 0.4}] 0.58
    foreach x [list 3.1 [expr {$size - 3.1}]] {
        feedback_array_stack $x 0.3 5 1
    }
    pin VSS 3 m1 0 0 1.0 1.0
}


# Reset switch XMSW across Cf, with the RST to RSTB inverter beside it


proc reset_switch_place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}


proc draw_reset_switch {} {
    load reset_switch

    set width 3.5
    set height 7.4
    # XMSW and XMDP sit in one row, with XMDN under XMDP so that their gates line up
    set x_sw 0.6
    set x_inv 1.8
    # XMDN clears the substrate tie, and XMDP's well keeps 0.31 um from XMDN
    set y_n 0.95
    set y_p 2.05

    # devices, drain on the left strip as the generator draws it
    reset_switch_place $x_sw $y_p
    magic::gencell sg13g2::sg13_lv_pmos XMSW w 3 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    reset_switch_place $x_inv $y_p
    magic::gencell sg13g2::sg13_lv_pmos XMDP w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    reset_switch_place [expr {$x_inv + 0.31}] $y_n
    magic::gencell sg13g2::sg13_lv_nmos XMDN w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

    # well, ties and rails
    paint_box nwell $x_sw [expr {$y_p + 0.06}] [expr {$x_inv + 1.43}] $height
    paint_box m1 0 0 $width 1.0
    paint_box ptap 0.3 0.27 [expr {$width - 0.3}] 0.73
    paint_box ptapc 0.4 0.42 [expr {$width - 0.4}] 0.58
    paint_box m1 0 [expr {$height - 1.0}] $width $height
    paint_box ntap [expr {$x_sw + 0.3}] [expr {$height - 0.73}] [expr {$x_inv + 1.13}] [expr {$height - 0.27}]
    paint_box ntapc [expr {$x_sw + 0.4}] [expr {$height - 0.58}] [expr {$x_inv + 1.03}] [expr {$height - 0.42}]

    # inverter sources to the rails
    paint_box m1 [expr {$x_inv + 0.84}] 1.0 [expr {$x_inv + 1.1}] [expr {$y_n + 0.61}]
    paint_box m1 [expr {$x_inv + 0.84}] [expr {$y_p + 1.3}] [expr {$x_inv + 1.1}] [expr {$height - 1.0}]

    # RST: the two gate contacts sit 0.19 um apart, so poly and Metal1 bridge them
    paint_box poly [expr {$x_inv + 0.565}] [expr {$y_n + 1.0}] [expr {$x_inv + 0.865}] [expr {$y_p + 0.1}]
    paint_box m1 [expr {$x_inv + 0.585}] [expr {$y_n + 0.82}] [expr {$x_inv + 0.845}] [expr {$y_p + 0.23}]
    paint_box m1 [expr {$x_inv + 0.585}] [expr {$y_n + 0.82}] $width [expr {$y_n + 1.08}]
    pin RST 3 m1 [expr {$width - 0.4}] [expr {$y_n + 0.82}] $width [expr {$y_n + 1.08}]

    # RSTB: drains joined left of the gate contacts, then along the row's foot to XMSW's gate
    paint_box m1 [expr {$x_inv + 0.145}] [expr {$y_n + 0.25}] [expr {$x_inv + 0.405}] [expr {$y_p + 1.3}]
    paint_box m1 [expr {$x_sw + 0.585}] [expr {$y_p + 0.07}] [expr {$x_inv + 0.405}] [expr {$y_p + 0.23}]

    # COL rises on Metal2 from the middle of XMSW's left strip, over the VDD rail
    set y [expr {$y_p + 1.87}]
    paint_box via1 [expr {$x_sw + 0.36}] [expr {$y - 0.1}] [expr {$x_sw + 0.56}] [expr {$y + 0.1}]
    paint_box m2 [expr {$x_sw + 0.31}] [expr {$y - 0.15}] [expr {$x_sw + 0.61}] $height
    pin COL 4 m2 [expr {$x_sw + 0.31}] [expr {$height - 0.3}] [expr {$x_sw + 0.61}] $height

    # OUT drops on Metal2 from the foot of XMSW's right strip, across RSTB and the VSS rail
    set y [expr {$y_p + 0.75}]
    paint_box via1 [expr {$x_sw + 0.87}] [expr {$y - 0.1}] [expr {$x_sw + 1.07}] [expr {$y + 0.1}]
    paint_box m2 [expr {$x_sw + 0.82}] 0 [expr {$x_sw + 1.12}] [expr {$y + 0.15}]
    pin OUT 5 m2 [expr {$x_sw + 0.82}] 0 [expr {$x_sw + 1.12}] 0.3

    pin VDD 1 m1 0 [expr {$height - 1.0}] 1.0 $height
    pin VSS 2 m1 0 0 1.0 1.0
}


# boost_timing: RST delay through an rppd and a MIM cap, NOR3 and output inverter


# Generated devices are placed by the centre of their bounding box
proc boost_timing_place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set size [box values]
    move to [expr {$x - [lindex $size 2] / 2.0}] [expr {$y - [lindex $size 3] / 2.0}]
}

# Gates are tapped by the script, on the track that carries their net
proc boost_timing_mos {name type x y w} {
    boost_timing_place $name sg13_lv_$type $x $y w $w l 0.13 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc boost_timing_via1 {x y} {
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact on a gate strip, landing on a Metal1 track
proc boost_timing_gate_tap {x y} {
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc boost_timing_track {layer x0 x1 y} {
    paint_box $layer $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc boost_timing_m2_riser {x y0 y1} {
    boost_timing_via1 $x $y0
    boost_timing_via1 $x $y1
    paint_box metal2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}


proc draw_boost_timing {} {
    load boost_timing
    units microns
    # Height from the 11.2 um MIM bottom plate, width from the resistor and six columns
    set width 16.6
    set height 11.8

    # Rails and taps
    paint_box metal1 0 0 $width 1.0
    paint_box metal1 0 10.8 $width $height
    tap psc psd 0.3 0.32 [expr {$width - 0.3}] 0.68
    # The well is kept over 4 um tall so that its generated buried layer stays 1 um wide
    paint_box nwell 6.8 7.6 16.4 11.7
    tap nsc nsd 7.2 10.92 16.0 11.28

    # rppd as a five-finger snake. Magic extracts the centre line, bends
    # included, so 7.54 um fingers give l = 40.02 um. The centre line counts
    # each corner as a full square, so the drawn resistance is about 4.5 % lower.
    boost_timing_place R0 rppd 3.91 5.7 w 0.5 l 7.54 nx 5 snake 1 bar 0 guard 0 vias 0
    snake_link R0 5 boost_timing

    # Columns at a 1.6 um pitch. NMOS Activ starts at 1.2, 0.45 um from the
    # tap's pSD (pSD.j), and PMOS Activ ends at 10.0.
    boost_timing_mos MAN nmos 7.6 1.45 0.5
    boost_timing_mos MAP pmos 7.6 9.5 1
    boost_timing_mos MBN nmos 9.2 1.45 0.5
    boost_timing_mos MBP pmos 9.2 9.5 1
    boost_timing_mos MN1 nmos 10.8 1.45 0.5
    boost_timing_mos MP1 pmos 10.8 9.0 2
    boost_timing_mos MN2 nmos 12.4 1.45 0.5
    boost_timing_mos MP2 pmos 12.4 9.0 2
    boost_timing_mos MN3 nmos 14.0 1.45 0.5
    boost_timing_mos MP3 pmos 14.0 9.0 2
    boost_timing_mos MON nmos 15.6 1.7 1
    boost_timing_mos MOP pmos 15.6 9.0 2

    # Gate strips, NMOS endcap to PMOS endcap
    foreach {x y0 y1} {7.6 1.75 8.95 9.2 1.75 8.95 10.8 1.75 7.95 12.4 1.75 7.95 14.0 1.75 7.95 15.6 2.25 7.95} {
        paint_box poly [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
    }

    # Sources to the rails
    foreach x {7.855 8.945 10.545 15.345} {
        paint_box metal1 [expr {$x - 0.13}] 0.9 [expr {$x + 0.13}] 1.35
        paint_box metal1 [expr {$x - 0.13}] 9.8 [expr {$x + 0.13}] 10.9
    }
    paint_box metal1 12.525 1.27 13.875 1.63
    paint_box metal1 13.0 0.9 13.4 1.35


    # NOR3 joins: BSTB between MN1 and MN2, P1 and P2 along the PMOS chain
    paint_box metal1 10.925 1.27 12.275 1.63
    paint_box metal1 10.925 8.5 12.275 9.5
    paint_box metal1 12.525 8.5 13.875 9.5

    # Channel tracks: RC 2.8, RST 3.4, TEST 4.0, RSTD 4.6, BSTB 5.2, BST 5.8
    boost_timing_track metal1 0 12.55 3.4
    boost_timing_gate_tap 7.6 3.4
    boost_timing_gate_tap 12.4 3.4
    boost_timing_track metal1 0 10.95 4.0
    boost_timing_gate_tap 10.8 4.0
    boost_timing_track metal1 9.25 14.15 4.6
    boost_timing_gate_tap 14.0 4.6
    boost_timing_track metal1 11.45 $width 5.2
    boost_timing_gate_tap 15.6 5.2
    boost_timing_track metal1 15.7 $width 5.8

    # Drains, NMOS to PMOS on Metal2
    boost_timing_m2_riser 7.345 1.45 9.5
    boost_timing_m2_riser 9.455 1.45 9.5
    boost_timing_via1 9.455 4.6
    boost_timing_m2_riser 11.6 1.45 5.2
    boost_timing_m2_riser 14.255 1.45 9.0
    boost_timing_via1 14.255 5.2
    boost_timing_m2_riser 15.855 1.7 9.0
    boost_timing_via1 15.855 5.8

    # RB: top end of the resistor to the first inverter
    paint_box metal1 5.64 9.77 7.475 10.03

    # RC: bottom end of the resistor, up to the cap's top plate and over to MBN/MBP on Metal3
    boost_timing_place RCUP via 0.9 2.8 metalbot metal1 metaltop metal6
    paint_box metal1 0.8 1.37 1.06 2.9
    paint_box metal1 0.8 1.37 2.18 1.53
    boost_timing_track metal3 0.9 8.7 2.8
    boost_timing_place RCDOWN via 8.7 2.8 metalbot metal1 metaltop metal3
    boost_timing_track metal1 8.55 9.35 2.8
    boost_timing_gate_tap 9.2 2.8

    # cap_cmim over the logic; bottom plate to VSS in its margin
    boost_timing_place C0 cap_cmim 7.5 5.85 w 10 l 10 guard 0
    paint_box metal6 1.0 1.98 3.0 3.62
    boost_timing_place CVSS via 7.0 0.5 metalbot metal1 metaltop metal5

    # Ports
    pin VDD 1 metal1 0 10.8 1.0 11.8
    pin VSS 2 metal1 0 0 1.0 1.0
    pin RST 3 metal1 0 3.27 0.3 3.53
    pin TEST 4 metal1 0 3.87 0.3 4.13
    pin BST 5 metal1 [expr {$width - 0.3}] 5.67 $width 5.93
    pin BSTB 6 metal1 [expr {$width - 0.3}] 5.07 $width 5.33
}


# charge_amp: the boost timing at the foot of a column left of the OTA, the reset
# switch in the gap right of the OTA, and the feedback array at the right edge,
# level with the OTA's top


# Leaf with its bounding box's lower left corner at (x, y)
proc charge_amp_place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 $orientation
    identify $name
    select cell $name
    move to ${x}um ${y}um
    select clear
}


proc draw_charge_amp {} {
    load charge_amp
    set height 80.1

    # Leaf origins. The boost timing is turned so that RST and TEST face the
    # bottom edge and BST and BSTB rise toward the OTA's boost switches.
    set boost_y 1.8
    set ota_x 12.2
    set ota_right [expr {$ota_x + 172.0}]
    set switch_x [expr {$ota_right + 0.5}]
    set switch_y 50.9
    set array_x [expr {$ota_right + 5.2}]
    set array_y [expr {$height - 43.2}]
    set width [expr {$array_x + 43.2}]
    charge_amp_place boost_timing Xboost 0 $boost_y 270h
    charge_amp_place ota Xota $ota_x 0
    charge_amp_place reset_switch Xrst $switch_x $switch_y
    charge_amp_place feedback_array Xcf $array_x $array_y

    # Leaf pins in charge_amp's frame
    set inn_y 64.54
    set out_y 33.625
    set ibias_y 24.3
    set bst_y 50.805
    set bstb_y 54.805
    set vcm_x [expr {$ota_x + 158.0}]
    set col_y [expr {$array_y + 21.6}]
    set array_out_x [expr {$array_x + 14.2}]
    set switch_col_x [expr {$switch_x + 1.06}]
    set switch_out_x [expr {$switch_x + 1.57}]
    set switch_rst_y [expr {$switch_y + 1.9}]
    set rst_x 3.4
    set test_x 4.0
    set bstb_x 5.2
    set bst_x 5.8

    # Rails and the leaves' supply straps
    paint_box metal1 0 0 $width 1.18
    paint_box metal1 0 78.9 $width $height
    paint_box metal1 0 1.0 1.0 [expr {$boost_y + 0.5}]
    paint_box metal1 10.8 [expr {$boost_y + 16.0}] 11.8 78.9
    paint_box metal1 $switch_x 0 [expr {$switch_x + 1.0}] [expr {$switch_y + 0.5}]
    paint_box metal1 $switch_x $array_y [expr {$array_x + 1.0}] [expr {$array_y + 1.0}]
    paint_box metal1 [expr {$switch_x + 2.5}] [expr {$switch_y + 6.9}] [expr {$switch_x + 3.5}] 78.9

    # COL: INN over to the reset switch, down to the array's through line
    hline metal2 [expr {$ota_right - 0.4}] [expr {$switch_col_x + 0.15}] $inn_y 0.15
    vline metal2 $switch_col_x [expr {$switch_y + 7.0}] [expr {$inn_y + 0.15}] 0.15
    hline metal2 [expr {$switch_col_x - 0.15}] [expr {$array_x + 0.4}] $col_y 0.2

    # OUT: straight on under the array, with drops from the array and the switch
    hline metal2 [expr {$ota_right - 0.4}] $width $out_y 0.3
    vline metal2 $array_out_x [expr {$out_y - 0.3}] [expr {$array_y + 0.4}] 0.2
    vline metal2 $switch_out_x [expr {$out_y - 0.3}] [expr {$switch_y + 0.3}] 0.15

    # RST: Metal4 along the VSS rail, then up the gap on Metal3 to the switch's
    # driver, which stays below COL
    set bus_y 0.55
    set riser_x [expr {$switch_x + 4.1}]
    vline metal2 $rst_x 0 [expr {$boost_y - 0.05}] 0.15
    vline metal1 $rst_x [expr {$boost_y - 0.35}] [expr {$boost_y + 0.3}] 0.13
    via 1 $rst_x [expr {$boost_y - 0.2}]
    via 2 $rst_x $bus_y
    via 3 $rst_x $bus_y
    hline metal4 $rst_x $riser_x $bus_y 0.15
    via 3 $riser_x $bus_y
    vline metal3 $riser_x $bus_y $switch_rst_y 0.15
    via 2 $riser_x $switch_rst_y
    via 1 $riser_x $switch_rst_y
    hline metal1 [expr {$switch_x + 3.4}] $riser_x $switch_rst_y 0.13

    # TEST down to the bottom edge
    vline metal2 $test_x 0 [expr {$boost_y - 0.05}] 0.15
    vline metal1 $test_x [expr {$boost_y - 0.35}] [expr {$boost_y + 0.3}] 0.13
    via 1 $test_x [expr {$boost_y - 0.2}]

    # BST and BSTB up the left column to the OTA's boost switches
    set top [expr {$boost_y + 16.6}]
    foreach x [list $bstb_x $bst_x] y [list $bstb_y $bst_y] {
        vline metal1 $x [expr {$top - 0.3}] [expr {$top + 0.95}] 0.13
        via 1 $x [expr {$top + 0.8}]
        vline metal2 $x [expr {$top + 0.65}] [expr {$y + 0.15}] 0.15
        hline metal2 [expr {$x - 0.15}] [expr {$ota_x + 0.4}] $y 0.15
    }

    # IBIAS hops the BST and BSTB lines on Metal3
    hline metal3 0 [expr {$ota_x - 0.5}] $ibias_y 0.15
    via 2 [expr {$ota_x - 0.7}] $ibias_y
    hline metal2 [expr {$ota_x - 0.85}] [expr {$ota_x + 0.4}] $ibias_y 0.15

    # Ports, in the schematic's order
    pin VDD 1 metal1 0 78.9 1.0 $height
    pin VSS 2 metal1 0 0 1.0 1.0
    paint_box metal2 [expr {$vcm_x - 0.15}] 0 [expr {$vcm_x + 0.15}] 0.3
    pin VCM 3 metal2 [expr {$vcm_x - 0.15}] 0 [expr {$vcm_x + 0.15}] 0.3
    pin IBIAS 4 metal3 0 [expr {$ibias_y - 0.15}] 0.4 [expr {$ibias_y + 0.15}]
    pin RST 5 metal2 [expr {$rst_x - 0.15}] 0 [expr {$rst_x + 0.15}] 0.3
    pin TEST 6 metal2 [expr {$test_x - 0.15}] 0 [expr {$test_x + 0.15}] 0.3
    paint_box metal2 [expr {$width - 0.4}] [expr {$col_y - 0.2}] $width [expr {$col_y + 0.2}]
    pin COL 7 metal2 [expr {$width - 0.4}] [expr {$col_y - 0.2}] $width [expr {$col_y + 0.2}]
    pin OUT 8 metal2 [expr {$width - 0.4}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]
}


# Magic marks an rppd's tiles while it grows the body's pSD and leaves the marks
# set, so any later GDS write of the same device drops that pSD. Move each
# resistor's paint one micron out and back before a write to give it fresh tiles.
proc charge_amp_refresh_resistors {} {
    foreach cell [cellname list allcells] {
        if {[string match rppd_* $cell]} {
            load $cell
            select top cell
            select area
            move e 1um
            move w 1um
            select clear
        }
    }
}


# Leaves first, each in its own GDS, then the assembly over them
if {[catch {
    foreach cell {ota feedback_array reset_switch boost_timing charge_amp} {
        draw_$cell
        charge_amp_refresh_resistors
        load $cell
        select top cell
        puts "$cell: [box values] um"
        gds write build/gds/$cell.gds
    }
} message]} {
    puts "Error: $message"
}
quit -noprompt
