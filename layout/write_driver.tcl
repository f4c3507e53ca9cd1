# write_driver: DIN -> BLB -> BL, at the column's top with the weight cell's line positions

proc write_driver_mos {name type x y w} {
    place $name sg13_lv_$type $x $y origin w $w l 0.13 nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc write_driver_gate_tap {x y} {
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc draw_write_driver {} {
    load write_driver
    units microns

    set width 10.4
    set height 6.0

    # BL and BLB leave at the weight cell's x, the supplies on its Metal3 lines
    set x_bl 0.3
    set x_blb 3.2
    set x_vdd 5.3
    set x_vss 6.75

    # BL inverter left, BLB inverter right; outputs on the outer strips
    set x_bl_inv 1.3
    set x_blb_inv 2.6
    set y_n 1.35
    set y_p 3.8
    set y_din 2.1
    set y_blb 2.55
    write_driver_mos XMBLN nmos $x_bl_inv $y_n 1
    write_driver_mos XMBLP pmos $x_bl_inv $y_p 2
    write_driver_mos XMBLBN nmos $x_blb_inv $y_n 1
    write_driver_mos XMBLBP pmos $x_blb_inv $y_p 2

    # well, taps and rails
    paint_box nwell 0.58 2.49 3.32 5.74
    paint_box metal1 0 0 $width 0.45
    paint_box ptap 0.2 0.1 [expr {$width - 0.2}] 0.4
    paint_box ptapc 0.3 0.17 [expr {$width - 0.3}] 0.33
    paint_box metal1 0 5.15 $width 5.55
    paint_box ntap 0.85 5.2 3.05 5.5
    paint_box ntapc 0.95 5.27 2.95 5.43

    # sources to the rails
    foreach x [list [expr {$x_bl_inv + 0.255}] [expr {$x_blb_inv - 0.255}]] {
        paint_box metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] $y_n
        paint_box metal1 [expr {$x - 0.13}] $y_p [expr {$x + 0.13}] 5.3
    }

    # supplies down to the column's Metal3 lines
    foreach {x y} [list $x_vdd 5.35 $x_vss 0.22] {
        via 1 3 $x $y
        vline metal3 $x 0 $height 0.1
    }

    # gates: each poly runs from NMOS to PMOS
    foreach x [list $x_bl_inv $x_blb_inv] {
        paint_box poly [expr {$x - 0.065}] [expr {$y_n + 0.6}] [expr {$x + 0.065}] [expr {$y_p - 0.9}]
    }
    write_driver_gate_tap $x_blb_inv $y_din
    write_driver_gate_tap $x_bl_inv $y_blb

    # outputs: drains joined on Metal2, then over to the column's lines
    foreach {x line} [list [expr {$x_bl_inv - 0.255}] $x_bl [expr {$x_blb_inv + 0.255}] $x_blb] {
        foreach y [list $y_n $y_p] {
            via 1 2 $x $y
        }
        vline metal2 $x $y_n $y_p 0.15
        paint_box metal2 [expr {min($x, $line) - 0.1}] [expr {$y_n - 0.15}] [expr {max($x, $line) + 0.1}] [expr {$y_n + 0.15}]
        vline metal2 $line 0 $y_n 0.1
    }

    # BLB on to the BL inverter's gate
    # The cut's Metal1 is the line itself, which a taller pad would bring too near the strips
    set x [expr {$x_blb_inv + 0.255}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y_blb - 0.1}] [expr {$x + 0.1}] [expr {$y_blb + 0.1}]
    paint_box metal1 [expr {$x_bl_inv - 0.13}] [expr {$y_blb - 0.13}] [expr {$x + 0.16}] [expr {$y_blb + 0.13}]

    # DIN: gate out to Metal3 and up to the top edge
    set x_din 3.9
    paint_box metal1 [expr {$x_blb_inv - 0.13}] [expr {$y_din - 0.13}] [expr {$x_din + 0.13}] [expr {$y_din + 0.13}]
    via 1 3 $x_din $y_din
    vline metal3 $x_din $y_din $height 0.1

    pin VDD 1 metal3 [expr {$x_vdd - 0.1}] [expr {$height - 0.3}] [expr {$x_vdd + 0.1}] $height
    pin VSS 2 metal3 [expr {$x_vss - 0.1}] [expr {$height - 0.3}] [expr {$x_vss + 0.1}] $height
    pin DIN 3 metal3 [expr {$x_din - 0.1}] [expr {$height - 0.3}] [expr {$x_din + 0.1}] $height
    pin BL 4 metal2 [expr {$x_bl - 0.1}] 0 [expr {$x_bl + 0.1}] 0.3
    pin BLB 5 metal2 [expr {$x_blb - 0.1}] 0 [expr {$x_blb + 0.1}] 0.3
}
