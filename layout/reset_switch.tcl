# Reset switch XMSW across Cf, with the RST to RSTB inverter beside it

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
    place XMSW sg13_lv_pmos $x_sw $y_p corner w 3 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    place XMDP sg13_lv_pmos $x_inv $y_p corner w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    place XMDN sg13_lv_nmos [expr {$x_inv + 0.31}] $y_n corner w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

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
