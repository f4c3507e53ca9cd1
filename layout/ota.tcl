# ota: two-stage Miller OTA with its hv bias and sink, Cc, and the switched Cc_boost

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
    place $name $device $x $y origin w 10 l $length nf $fingers topc 0 botc 1 \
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
            via 1 2 $strip [expr {$y + [dict get $drains $code]}]
        } else {
            vline metal1 $strip [expr {$y + 4.9}] [expr {$y + 5.825}] 0.13
        }

        if {$code eq "d"} {
            paint_box metal1 [expr {$gate - $pad}] [expr {$y - 5.825}] [expr {$gate + $pad}] [expr {$y - 5.045}]
            continue
        }
        paint_box metal1 [expr {$gate - $pad}] [expr {$y - 5.345}] [expr {$gate + $pad}] [expr {$y - 5.045}]
        via 1 2 $gate [expr {$y - 5.195}]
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
            via 2 3 $x [expr {$row_y($k) - 5.195}]
        }
    }

    # IBIAS: M5 and M0 gates on one line, M0 drains down to it
    set bias_y [expr {$row_y(2) - 5.195}]
    set bias_left [expr {[ota_row_gate $hv_x $hv_pitch $fingers(2) 4] - 1.98}]
    hline metal2 $bias_left [expr {[ota_row_gate $hv_x $hv_pitch $fingers(2) 33] + 1.98}] $bias_y 0.15
    foreach k {18 20} {
        vline metal2 [ota_row_strip $hv_x $hv_pitch $fingers(2) $k] [expr {$bias_y - 0.15}] [expr {$row_y(2) - 4.05}] 0.15
    }

    # OUT: a bus on every row of M7, trunks between them. The middle row
    # carries OUT only over its M7 ends, and the trunks cross it on Metal4
    # over a VSS shield, so OUT stays off the diode's and the tail's nets.
    foreach k {0 1 3} {
        hline metal2 $row_left($k) $row_right($k) [expr {$row_y($k) + 3.5}] 0.3
    }
    set out_y [expr {$row_y(2) + 3.5}]
    hline metal2 [expr {$switch_x - 0.15}] [expr {[ota_row_strip $hv_x $hv_pitch $fingers(2) 2] + 0.3}] $out_y 0.3
    hline metal2 [expr {[ota_row_strip $hv_x $hv_pitch $fingers(2) 36] - 0.3}] $width $out_y 0.3
    foreach x {40.0 130.0} {
        vline metal4 $x [expr {$row_y(0) + 3.3}] [expr {$row_y(3) + 3.7}] 0.2
        foreach k {0 1 3} {
            via 2 4 $x [expr {$row_y($k) + 3.5}]
        }
        vline metal3 $x $tap_y(2) $tap_y(3) 0.5
        via 1 3 $x $tap_y(2)
        via 1 3 $x $tap_y(3)
    }
    # VSS on Metal2 along the middle row's lower tap, between the OUT bus
    # below and the diode's gate line above
    hline metal2 [expr {$row_left(1) - 0.5}] [expr {$row_right(1) + 0.5}] $tap_y(2) 0.15
    foreach x [list $row_left(1) $row_right(1)] {
        via 1 2 $x $tap_y(2)
    }

    # the middle row's ends up to the top row's bus and along it to the trunks
    foreach k {2 36} x {40.0 130.0} {
        set riser_x [ota_row_strip $hv_x $hv_pitch $fingers(2) $k]
        set top_y [expr {$row_y(3) + 3.5}]
        via 2 4 $riser_x $out_y
        vline metal4 $riser_x [expr {$out_y - 0.2}] [expr {$top_y + 0.2}] 0.2
        hline metal4 [expr {min($riser_x, $x) - 0.2}] [expr {max($riser_x, $x) + 0.2}] $top_y 0.2
    }

    # TAIL: M5 drains, up to the pair
    set tail_x [expr {$pair_x - $pair_pitch}]
    set tail_y [expr {$row_y(2) + 2.0}]
    hline metal2 [expr {[ota_row_strip $hv_x $hv_pitch $fingers(2) 5] - 0.15}] [expr {$tail_x + 0.15}] $tail_y 0.3
    via 2 3 $tail_x $tail_y

    # RSINK, a 14-finger snake in the pocket left of the lower rows. Magic
    # extracts the centre line with its bends, so 8.1 um fingers give 120.04 um.
    set snake_x 16.23
    set snake_y 18.13
    place RSINK rppd $snake_x $snake_y origin w 0.5 l 8.1 nx 14 snake 1 bar 0 guard 0 vias 0
    set end [snake_link RSINK 14 ota]
    set end_y [expr {$snake_y + [lindex $end 1]}]
    foreach side {-1 1} {
        set x [expr {$snake_x + $side * [lindex $end 0]}]
        paint_box metal1 [expr {$x - 0.2}] [expr {$end_y - 0.2}] [expr {$x + 0.2}] [expr {$end_y + 0.2}]
        via 1 2 $x $end_y
        set end_x($side) $x
    }
    # SINK end down to the M7 gate line of the row below
    paint_box metal2 [expr {$sink_left - 0.2}] [expr {$row_y(1) - 5.345}] [expr {$end_x(-1) + 0.15}] $end_y
    # IBIAS end up to the bias line, and out to the left edge over the tap row
    vline metal2 $end_x(1) $end_y [expr {$bias_y + 0.15}] 0.15
    hline metal2 0 [expr {$end_x(1) + 0.15}] $tap_y(2) 0.15

    # Input pair: two dummies, A B B A, two dummies, tails shared, in a closed
    # VSS ring. Both inputs leave from the top contacts to the right edge on
    # Metal2. A's two gates are bridged on Metal4 over B's riser.
    place PAIR sg13_lv_nmos $pair_x $pair_y origin w 7.5 l 1.5 nf 8 topc 1 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    for {set k 0} {$k < 8} {incr k} {
        set gate($k) [ota_row_gate $pair_x $pair_pitch 8 $k]
    }
    for {set k 0} {$k <= 8} {incr k} {
        set strip($k) [ota_row_strip $pair_x $pair_pitch 8 $k]
    }
    foreach {first last} {0 1 6 7} {
        paint_box metal1 [expr {$gate($first) - 0.73}] [expr {$pair_y + 3.89}] [expr {$gate($last) + 0.73}] [expr {$pair_y + 4.6}]
        paint_box metal1 [expr {$gate($first) - 0.73}] [expr {$pair_y - 4.6}] [expr {$gate($last) + 0.73}] [expr {$pair_y - 3.89}]
    }
    set contact_y [expr {$pair_y + 4.04}]
    set inn_y [expr {$pair_y + 5.4}]
    set inp_y [expr {$pair_y + 6.1}]
    # INN on A
    foreach k {2 5} {
        paint_box metal1 [expr {$gate($k) - 0.73}] [expr {$pair_y + 3.89}] [expr {$gate($k) + 0.73}] [expr {$pair_y + 4.19}]
        via 1 2 $gate($k) $contact_y
        vline metal2 $gate($k) [expr {$contact_y - 0.15}] [expr {$inn_y + 0.15}] 0.15
        via 2 4 $gate($k) $inn_y
    }
    hline metal4 [expr {$gate(2) - 0.2}] [expr {$gate(5) + 0.2}] $inn_y 0.2
    hline metal2 [expr {$gate(5) - 0.15}] $width $inn_y 0.15
    # INP on B
    paint_box metal1 [expr {$gate(3) - 0.73}] [expr {$pair_y + 3.89}] [expr {$gate(4) + 0.73}] [expr {$pair_y + 4.19}]
    via 1 2 $pair_x $contact_y
    vline metal2 $pair_x [expr {$contact_y - 0.15}] [expr {$inp_y + 0.15}] 0.15
    hline metal2 [expr {$pair_x - 0.15}] $width $inp_y 0.15
    # MIR, TAIL and N1 buses across the strips
    hline metal2 [expr {$strip(0) - 0.15}] [expr {$strip(8) + 0.15}] [expr {$pair_y + 0.5}] 0.2
    foreach k {0 1 2 6 7 8} {
        via 1 2 $strip($k) [expr {$pair_y + 0.5}]
    }
    hline metal2 [expr {$strip(3) - 0.15}] [expr {$strip(5) + 0.15}] [expr {$pair_y - 1.5}] 0.2
    foreach k {3 5} {
        via 1 2 $strip($k) [expr {$pair_y - 1.5}]
    }
    via 1 2 $strip(4) [expr {$pair_y + 2.0}]
    via 2 3 $strip(4) [expr {$pair_y + 2.0}]
    via 2 3 $tail_x [expr {$pair_y - 1.5}]
    vline metal3 $tail_x $tail_y [expr {$pair_y - 1.5}] 0.15
    set mir_x $strip(6)
    via 2 3 $mir_x [expr {$pair_y + 0.5}]
    # ring
    set ring_x0 [expr {$pair_x - 8.52}]
    set ring_x1 [expr {$pair_x + 8.52}]
    set ring_y0 [expr {$pair_y - 4.75}]
    set ring_y1 [expr {$pair_y + 4.75}]
    foreach y [list $ring_y0 $ring_y1] {
        tap psc psd [expr {$ring_x0 - 0.18}] [expr {$y - 0.18}] [expr {$ring_x1 + 0.18}] [expr {$y + 0.18}]
    }
    foreach x [list $ring_x0 $ring_x1] {
        tap psc psd [expr {$x - 0.18}] [expr {$ring_y0 - 0.18}] [expr {$x + 0.18}] [expr {$ring_y1 + 0.18}]
    }
    # VSS strap down the right pocket to the middle row's top tap
    paint_box metal1 [expr {$ring_x1 - 0.18}] $tap_y(3) [expr {$ring_x1 + 0.32}] $ring_y0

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
        via 2 3 $n1_left [expr {$y - 5.195}]
        via 2 3 $n1_right [expr {$y - 5.195}]
    }
    vline metal3 $n1_left [expr {$lower_y - 5.395}] [expr {$upper_y - 4.995}] 0.15
    vline metal3 $n1_right [expr {$lower_y - 5.395}] $upper_y 0.15

    # OUT from M6's drains down to the top hv row
    foreach y [list $lower_y $upper_y] {
        hline metal2 67.2 118.2 [expr {$y + 2.0}] 0.3
    }
    foreach x {67.5 106.0} {
        vline metal3 $x [expr {$row_y(3) + 3.3}] [expr {$upper_y + 2.2}] 0.2
        via 2 3 $x [expr {$row_y(3) + 3.5}]
        via 2 3 $x [expr {$lower_y + 2.0}]
        via 2 3 $x [expr {$upper_y + 2.0}]
    }

    # Mirror: dummy, then A BB AA .. BB A for M3 and M4, then dummy. Every
    # drain strip of M3 (MIR) lies symmetric about the centre, and so does
    # every drain strip of M4 (N1); the outer strips are MIR, on both sides
    # of each dummy.
    set mirror_x $pair_x
    set mirror_pitch 0.88
    place MIRROR sg13_lv_pmos $mirror_x $upper_y origin w 10 l 0.5 nf 22 topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    set gate_y [expr {$upper_y - 5.195}]
    for {set k 0} {$k < 22} {incr k} {
        set x [ota_row_gate $mirror_x $mirror_pitch 22 $k]
        if {$k == 0 || $k == 21} {
            paint_box metal1 [expr {$x - 0.23}] 67.75 [expr {$x + 0.23}] [expr {$upper_y - 5.045}]
        } else {
            hline metal1 [expr {$x - 0.23}] [expr {$x + 0.23}] $gate_y 0.15
            via 1 2 $x $gate_y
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
            0 {via 1 2 $x 69.8}
            2 {via 1 2 $x $n1_y}
            default {vline metal1 $x [expr {$upper_y + 4.9}] 79.4 0.13}
        }
    }
    via 2 3 $n1_right $n1_y
    vline metal3 $pair_x [expr {$pair_y + 2.0}] $n1_y 0.15
    via 2 3 $pair_x $n1_y
    vline metal3 $mir_x [expr {$pair_y + 0.5}] 69.8 0.15
    via 2 3 $mir_x 69.8

    # Cc_boost and Cc, their top plates (N1) joined on TopMetal1
    set boost_x 24.7
    set boost_y 64.2
    set miller_x 55.0
    set miller_y 67.9
    place XCB cap_cmim $boost_x $boost_y origin w 28.2 l 28.2 guard 0
    place XCC cap_cmim $miller_x $miller_y origin w 19.1 l 19.1 guard 0
    paint_box metal6 [expr {$boost_x + 12.0}] 62.0 [expr {$miller_x - 8.0}] 66.0
    paint_box metal6 [expr {$miller_x + 8.0}] 61.5 71.0 64.5
    via 3 4 $n1_left 63.0
    paint_box metal5 69.0 62.5 70.0 63.5
    paint_box via4 69.4 62.9 69.6 63.1
    paint_box via5 69.19 62.69 69.81 63.31
    # RZ beside Cc: its upper head to Cc's bottom plate margin, its lower one
    # to the OUT trunk
    set nulling_x 66.6
    set nulling_y 62.0
    place RZ rppd $nulling_x $nulling_y origin w 2 l 7.4 bar 0 guard 0 vias 0
    hline metal1 64.72 [expr {$nulling_x - 0.9}] [expr {$nulling_y + 3.98}] 0.15
    via 1 5 64.85 [expr {$nulling_y + 3.98}]
    via 1 3 67.5 [expr {$nulling_y - 3.98}]

    # Boost switches left of Cc_boost: XMBN over a VSS tap, XMBP in its own well
    set switch_n_y 52.0
    set switch_p_y 56.0
    place XMBN sg13_lv_nmos $switch_x $switch_n_y origin w 2 l 0.13 nf 2 topc 0 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0
    place XMBP sg13_lv_pmos $switch_x $switch_p_y origin w 2 l 0.13 nf 4 topc 0 botc 1 \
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
        via 1 2 $switch_x $y
        hline metal2 0 [expr {$switch_x + 0.15}] $y 0.15
    }
    # OUT on the inner strips, riser from the middle hv row
    foreach side {-1 1} {
        via 1 2 [expr {$switch_x + $side * 0.51}] [expr {$switch_p_y - 0.3}]
    }
    hline metal2 [expr {$switch_x - 0.66}] [expr {$switch_x + 0.66}] [expr {$switch_p_y - 0.3}] 0.15
    via 1 2 $switch_x [expr {$switch_n_y - 0.3}]
    vline metal3 $switch_x $out_y [expr {$switch_p_y - 0.3}] 0.15
    via 2 3 $switch_x $out_y
    via 2 3 $switch_x [expr {$switch_n_y - 0.3}]
    via 2 3 $switch_x [expr {$switch_p_y - 0.3}]
    # CBX on the other strips, over to Cc_boost's bottom plate on Metal4
    set cbx_x [expr {$switch_x + 1.3}]
    foreach side {-1 1} {
        via 1 2 [expr {$switch_x + $side * 0.51}] [expr {$switch_n_y + 0.6}]
    }
    foreach side {-2 0 2} {
        via 1 2 [expr {$switch_x + $side * 0.51}] [expr {$switch_p_y + 0.6}]
    }
    hline metal2 [expr {$switch_x - 0.66}] [expr {$cbx_x + 0.2}] [expr {$switch_n_y + 0.6}] 0.15
    hline metal2 [expr {$switch_x - 1.17}] [expr {$cbx_x + 0.2}] [expr {$switch_p_y + 0.6}] 0.15
    vline metal3 $cbx_x [expr {$switch_n_y + 0.6}] [expr {$switch_p_y + 0.6}] 0.15
    via 2 3 $cbx_x [expr {$switch_n_y + 0.6}]
    via 2 3 $cbx_x [expr {$switch_p_y + 0.6}]
    via 3 4 $cbx_x [expr {$switch_p_y + 0.6}]
    paint_box metal4 [expr {$cbx_x - 0.2}] 56.2 10.5 58.0
    foreach y {56.6 57.1 57.6} {
        paint_box via4 10.2 [expr {$y - 0.1}] 10.4 [expr {$y + 0.1}]
    }

    # Ports
    pin VDD 1 metal1 0 78.9 1.0 $height
    pin VSS 2 metal1 0 0 1.0 1.0
    pin INN 3 metal2 [expr {$width - 0.4}] [expr {$inn_y - 0.15}] $width [expr {$inn_y + 0.15}]
    pin INP 4 metal2 [expr {$width - 0.4}] [expr {$inp_y - 0.15}] $width [expr {$inp_y + 0.15}]
    pin OUT 5 metal2 [expr {$width - 0.4}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]
    pin IBIAS 6 metal2 0 [expr {$tap_y(2) - 0.15}] 0.4 [expr {$tap_y(2) + 0.15}]
    pin BST 7 metal2 0 [expr {$bst_y - 0.15}] 0.4 [expr {$bst_y + 0.15}]
    pin BSTB 8 metal2 0 [expr {$bstb_y - 0.15}] 0.4 [expr {$bstb_y + 0.15}]
}
