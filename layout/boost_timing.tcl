# boost_timing: RST delay through an rppd and a MIM cap, NOR3 and output inverter

# Gates are tapped by the script, on the track that carries their net
proc boost_timing_mos {name type x y w} {
    place $name sg13_lv_$type $x $y centre w $w l 0.13 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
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
    via 1 2 $x $y0 -cut
    via 1 2 $x $y1 -cut
    paint_box metal2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}

proc draw_boost_timing {} {
    load boost_timing
    units microns
    # Height from the 11.2 um MIM bottom plate, width from the resistor, six
    # columns and the antenna gate
    set width 18.6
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
    place R0 rppd 3.91 5.7 centre w 0.5 l 7.54 nx 5 snake 1 bar 0 guard 0 vias 0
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
    via 1 2 9.455 4.6 -cut
    boost_timing_m2_riser 11.6 1.45 5.2
    boost_timing_m2_riser 14.255 1.45 9.0
    via 1 2 14.255 5.2 -cut
    boost_timing_m2_riser 15.855 1.7 9.0
    via 1 2 15.855 5.8 -cut

    # RB: top end of the resistor to the first inverter
    paint_box metal1 5.64 9.77 7.475 10.03

    # RC: bottom end of the resistor, up to the cap's top plate and over to MBN/MBP on Metal3
    place RCUP via 0.9 2.8 centre metalbot metal1 metaltop metal6
    paint_box metal1 0.8 1.37 1.06 2.9
    paint_box metal1 0.8 1.37 2.18 1.53
    boost_timing_track metal3 0.9 8.7 2.8
    place RCDOWN via 8.7 2.8 centre metalbot metal1 metaltop metal3
    boost_timing_track metal1 8.55 9.35 2.8
    boost_timing_gate_tap 9.2 2.8

    # Antenna gate on RC at the right end: the cap's top plate is on
    # TopMetal1 and RC reached only the gates of MBN and MBP, 510 times their
    # area, so the plate would charge those gates while TopMetal1 is etched.
    # A kit diode there stalled every transient, so a MOS gate on VSS adds
    # the area instead.
    set antenna_x 17.8
    set antenna_y 2.2
    place MANT sg13_lv_nmos $antenna_x $antenna_y origin w 1 l 0.5 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    boost_timing_track metal3 8.7 [expr {$antenna_x + 0.2}] 2.8
    via 1 3 $antenna_x 2.95
    paint_box metal1 [expr {$antenna_x - 0.57}] 0.9 [expr {$antenna_x + 0.57}] 1.8

    # cap_cmim over the logic; bottom plate to VSS in its margin
    place C0 cap_cmim 7.5 5.85 centre w 10 l 10 guard 0
    paint_box metal6 1.0 1.98 3.0 3.62
    place CVSS via 7.0 0.5 centre metalbot metal1 metaltop metal5

    # Ports
    pin VDD 1 metal1 0 10.8 1.0 11.8
    pin VSS 2 metal1 0 0 1.0 1.0
    pin RST 3 metal1 0 3.27 0.3 3.53
    pin TEST 4 metal1 0 3.87 0.3 4.13
    pin BST 5 metal1 [expr {$width - 0.3}] 5.67 $width 5.93
    pin BSTB 6 metal1 [expr {$width - 0.3}] 5.07 $width 5.33
}
