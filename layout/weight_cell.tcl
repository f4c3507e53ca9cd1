# weight_cell: 6T latch, NAND2(q, X) and the plate driver under one Cu unit

# Via1 with narrow landings: 0.26 um wide, Metal1 tall enough for its minimum area
proc weight_cell_via1 {x y {half_height 0.18}} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - $half_height}] [expr {$x + 0.13}] [expr {$y + $half_height}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact on a gate, 0.3 um poly pad
proc weight_cell_gate_tap {x y} {
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc weight_cell_mos {name type x y w nf} {
    place $name sg13_lv_$type $x $y origin w $w l 0.13 nf $nf topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc draw_weight_cell {} {
    load weight_cell
    units microns

    set width 10.4
    set height 7.4

    # Device origins. The latch's NMOS is one nf 4 row (BL q VSS qb BLB under the
    # gates WL qb q WL); the pull-ups and the NAND's PMOS share the VDD well above.
    set x_latch 1.75
    set x_nand 4.25
    set y_nmos 1.6
    set y_pmos 3.35
    set x_plate_n 6.105
    set y_plate_n 3.1
    set x_plate_p 8.5
    set y_plate_p 4.8

    # Middle tracks: q at 2.35 and qb at 2.82 on Metal1, select_b at 2.45 on Metal2
    set y_q 2.35
    set y_qb 2.82
    set y_select 2.45

    # Vertical lines through the row: BL and BLB on Metal2, supplies on Metal3
    set x_bl 0.3
    set x_blb 3.2
    set x_vdd 5.3
    set x_vss 6.75
    set x_vref 10.0

    # Cu over the logic, its plate contact at (5.85, 3.1)
    unit XCU 0 0 7.4

    # Devices
    weight_cell_mos XLATCH nmos $x_latch $y_nmos 0.3 4
    weight_cell_mos XPULLUP pmos $x_latch $y_pmos 0.15 2
    weight_cell_mos XNANDN nmos $x_nand $y_nmos 1 2
    weight_cell_mos XNANDP pmos $x_nand $y_pmos 0.5 2
    weight_cell_mos XMPLATEN nmos $x_plate_n $y_plate_n 0.5 1
    weight_cell_mos XMPLATEP pmos $x_plate_p $y_plate_p 3 4

    # Wells, taps and rails. Each well is at least 2.3 um each way, since Magic
    # reads a narrower well back from GDS as a pnpMPA, and under 2.99 um one way,
    # so that the deck derives no buried layer under it.
    paint_box nwell 0.7 2.79 5.22 5.3
    paint_box nwell 7.02 2.95 9.98 7.25
    paint_box metal1 0 0 $width 0.45
    paint_box ptap 0.2 0.1 [expr {$width - 0.2}] 0.4
    paint_box ptapc 0.3 0.17 [expr {$width - 0.3}] 0.33
    paint_box metal1 0.6 3.95 5.45 4.35
    paint_box ntap 0.95 4.0 4.95 4.3
    paint_box ntapc 1.05 4.07 4.85 4.23
    paint_box metal1 7.2 6.66 10.15 7.06
    paint_box ntap 7.3 6.71 9.7 7.01
    paint_box ntapc 7.4 6.78 9.6 6.94

    # Supplies to the rails
    vline metal3 $x_vdd 0 $height 0.1
    vline metal3 $x_vss 0 $height 0.1
    vline metal3 $x_vref 0 $height 0.1
    via 1 3 $x_vdd 4.15
    via 1 3 $x_vss 0.22
    via 1 3 $x_vref 6.86

    # Sources to the rails: latch VSS strip, NAND VSS strip, pull-up and NAND VDD strips
    paint_box metal1 [expr {$x_latch - 0.13}] 0.3 [expr {$x_latch + 0.13}] $y_nmos
    paint_box metal1 [expr {$x_nand + 0.38}] 0.3 [expr {$x_nand + 0.64}] $y_nmos
    paint_box metal1 [expr {$x_latch - 0.13}] $y_pmos [expr {$x_latch + 0.13}] 4.0
    paint_box metal1 [expr {$x_nand - 0.64}] $y_pmos [expr {$x_nand - 0.38}] 4.0
    paint_box metal1 [expr {$x_nand + 0.38}] $y_pmos [expr {$x_nand + 0.64}] 4.0

    # Bit lines: the outer strips of the latch row out to BL and BLB
    vline metal2 $x_bl 0 $height 0.1
    vline metal2 $x_blb 0 $height 0.1
    paint_box metal1 [expr {$x_bl - 0.13}] [expr {$y_nmos - 0.13}] [expr {$x_latch - 0.89}] [expr {$y_nmos + 0.13}]
    paint_box metal1 [expr {$x_latch + 0.89}] [expr {$y_nmos - 0.13}] [expr {$x_blb + 0.13}] [expr {$y_nmos + 0.13}]
    weight_cell_via1 $x_bl $y_nmos
    weight_cell_via1 $x_blb $y_nmos

    # WL: gates 0 and 3 of the latch row, tapped below it
    set y_wl 1.0
    foreach x [list [expr {$x_latch - 0.765}] [expr {$x_latch + 0.765}]] {
        paint_box poly [expr {$x - 0.065}] $y_wl [expr {$x + 0.065}] [expr {$y_nmos - 0.2}]
        weight_cell_gate_tap $x $y_wl
        via 1 3 $x $y_wl
        paint_box metal1 [expr {$x - 0.13}] [expr {$y_wl - 0.18}] [expr {$x + 0.13}] [expr {$y_wl + 0.18}]
    }
    hline metal3 0 [expr {$x_latch + 0.865}] $y_wl 0.1

    # X: along the VSS rail, up to the NAND's X gate below its NMOS
    set y_x 0.3
    set y_x_tap 0.82
    set x_gate_x [expr {$x_nand - 0.255}]
    hline metal3 0 [expr {$x_gate_x + 0.1}] $y_x 0.1
    vline metal3 $x_gate_x [expr {$y_x - 0.1}] $y_x_tap 0.2
    paint_box poly [expr {$x_gate_x - 0.065}] $y_x_tap [expr {$x_gate_x + 0.065}] [expr {$y_nmos - 0.4}]
    weight_cell_gate_tap $x_gate_x $y_x_tap
    via 1 3 $x_gate_x $y_x_tap
    paint_box metal1 [expr {$x_gate_x - 0.16}] [expr {$y_x_tap - 0.15}] [expr {$x_gate_x + 0.16}] [expr {$y_x_tap + 0.15}]

    # NAND gates run on from the NMOS to the PMOS
    foreach x [list $x_gate_x [expr {$x_nand + 0.255}]] {
        paint_box poly [expr {$x - 0.065}] [expr {$y_nmos + 0.6}] [expr {$x + 0.065}] [expr {$y_pmos - 0.35}]
    }

    # Latch gates: qb and q each from the NMOS gate to the pull-up gate, 30 nm apart in x
    foreach {sign tap_y} [list -1 $y_qb 1 $y_q] {
        set x_n [expr {$x_latch + $sign * 0.255}]
        set x_p [expr {$x_latch + $sign * 0.285}]
        set x_tap [expr {$x_latch + $sign * 0.27}]
        paint_box poly [expr {$x_n - 0.065}] [expr {$y_nmos + 0.3}] [expr {$x_n + 0.065}] [expr {$tap_y + 0.1}]
        paint_box poly [expr {$x_p - 0.065}] [expr {$tap_y - 0.1}] [expr {$x_p + 0.065}] [expr {$y_pmos - 0.15}]
        weight_cell_gate_tap $x_tap $tap_y
    }

    # q: NMOS strip to pull-up strip on Metal2, then Metal1 to both q gates
    set x_q_n [expr {$x_latch - 0.51}]
    set x_q_p [expr {$x_latch - 0.57}]
    weight_cell_via1 $x_q_n $y_nmos
    weight_cell_via1 $x_q_p $y_pmos
    paint_box metal2 [expr {$x_q_p - 0.13}] [expr {$y_nmos - 0.13}] [expr {$x_q_n + 0.13}] [expr {$y_pmos + 0.13}]
    weight_cell_via1 [expr {$x_q_n - 0.03}] $y_q 0.13
    paint_box metal1 [expr {$x_q_n - 0.18}] [expr {$y_q - 0.13}] [expr {$x_nand + 0.385}] [expr {$y_q + 0.13}]
    weight_cell_gate_tap [expr {$x_nand + 0.255}] $y_q

    # qb: the same on the other side, Metal1 back to the qb gate
    set x_qb_n [expr {$x_latch + 0.51}]
    set x_qb_p [expr {$x_latch + 0.57}]
    weight_cell_via1 $x_qb_n $y_nmos
    weight_cell_via1 $x_qb_p $y_pmos
    paint_box metal2 [expr {$x_qb_n - 0.13}] [expr {$y_nmos - 0.13}] [expr {$x_qb_p + 0.13}] [expr {$y_pmos + 0.13}]
    weight_cell_via1 [expr {$x_qb_n + 0.03}] $y_qb 0.13
    paint_box metal1 [expr {$x_latch - 0.35}] [expr {$y_qb - 0.13}] [expr {$x_qb_n + 0.2}] [expr {$y_qb + 0.13}]

    # select_b: NAND outputs to the plate NMOS gate and the plate PMOS gate bar
    set x_sel_n [expr {$x_nand - 0.51}]
    weight_cell_via1 $x_sel_n $y_nmos
    weight_cell_via1 $x_nand $y_pmos
    paint_box metal2 [expr {$x_sel_n - 0.13}] [expr {$y_nmos - 0.13}] [expr {$x_sel_n + 0.13}] [expr {$y_select + 0.13}]
    paint_box metal2 [expr {$x_nand - 0.13}] [expr {$y_select - 0.13}] [expr {$x_nand + 0.13}] [expr {$y_pmos + 0.13}]
    paint_box metal2 [expr {$x_sel_n - 0.13}] [expr {$y_select - 0.13}] 7.93 [expr {$y_select + 0.13}]
    paint_box poly [expr {$x_plate_n - 0.065}] $y_select [expr {$x_plate_n + 0.065}] [expr {$y_plate_n - 0.3}]
    weight_cell_gate_tap $x_plate_n $y_select
    weight_cell_via1 $x_plate_n $y_select
    set y_bar 2.9
    foreach offset {-0.765 -0.255 0.255 0.765} {
        set x [expr {$x_plate_p + $offset}]
        paint_box poly [expr {$x - 0.065}] $y_bar [expr {$x + 0.065}] [expr {$y_plate_p - 1.5}]
    }
    paint_box poly [expr {$x_plate_p - 0.95}] [expr {$y_bar - 0.15}] [expr {$x_plate_p + 0.95}] [expr {$y_bar + 0.15}]
    foreach offset {-0.765 -0.255 0.255 0.765} {
        set x [expr {$x_plate_p + $offset}]
        paint_box pc [expr {$x - 0.08}] [expr {$y_bar - 0.08}] [expr {$x + 0.08}] [expr {$y_bar + 0.08}]
    }
    paint_box metal1 [expr {$x_plate_p - 0.9}] [expr {$y_bar - 0.13}] [expr {$x_plate_p + 0.9}] [expr {$y_bar + 0.13}]
    weight_cell_via1 7.8 $y_select
    paint_box metal1 7.67 $y_select 7.93 $y_bar

    # Plate: NMOS drain under the Cu's contact, PMOS drains over on Metal4
    via 1 4 5.85 3.1
    set y_plate 4.8
    foreach x [list [expr {$x_plate_p - 0.51}] [expr {$x_plate_p + 0.51}]] {
        via 1 4 $x $y_plate
    }
    vline metal4 5.85 3.1 $y_plate 0.15
    hline metal4 5.7 [expr {$x_plate_p + 0.66}] $y_plate 0.15

    # Plate NMOS source up to VSS on Metal3
    set x_source [expr {$x_plate_n + 0.255}]
    paint_box metal1 [expr {$x_source - 0.13}] $y_plate_n [expr {$x_source + 0.13}] 3.85
    via 1 3 $x_source 3.7
    hline metal3 [expr {$x_source - 0.2}] $x_vss 3.7 0.2

    # VREF strips up to the tap strap
    foreach offset {-1.02 0 1.02} {
        set x [expr {$x_plate_p + $offset}]
        paint_box metal1 [expr {$x - 0.13}] [expr {$y_plate_p + 1.3}] [expr {$x + 0.13}] 6.7
    }

    # VSS shield on Metal4 under the gap between plates, where the COL strap crosses
    paint_box metal4 0 6.3 $width 7.3
    via 3 4 $x_vss 6.8

    # Inner nets named as in the schematic
    foreach {net x y layer} [list q $x_q_n $y_q metal1 qb $x_qb_n $y_qb metal1 \
            select_b $x_sel_n $y_select metal2 plate 5.85 $y_plate metal4] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
    }

    # Ports, in the schematic's order
    pin VDD 1 metal3 [expr {$x_vdd - 0.1}] [expr {$height - 0.3}] [expr {$x_vdd + 0.1}] $height
    pin VSS 2 metal3 [expr {$x_vss - 0.1}] [expr {$height - 0.3}] [expr {$x_vss + 0.1}] $height
    pin VREF 3 metal3 [expr {$x_vref - 0.1}] [expr {$height - 0.3}] [expr {$x_vref + 0.1}] $height
    pin BL 4 metal2 [expr {$x_bl - 0.1}] [expr {$height - 0.3}] [expr {$x_bl + 0.1}] $height
    pin BLB 5 metal2 [expr {$x_blb - 0.1}] [expr {$height - 0.3}] [expr {$x_blb + 0.1}] $height
    pin WL 6 metal3 0 [expr {$y_wl - 0.1}] 0.3 [expr {$y_wl + 0.1}]
    pin X 7 metal3 0 [expr {$y_x - 0.1}] 0.3 [expr {$y_x + 0.1}]
    pin COL 8 metal6 2.28 2.28 3.92 3.92
}
