# Reset switch XMSW across Cf, with the RST to RSTB inverter beside it

proc reset_switch_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc reset_switch_place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

proc reset_switch_port {name layer index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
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
    reset_switch_paint nwell $x_sw [expr {$y_p + 0.06}] [expr {$x_inv + 1.43}] $height
    reset_switch_paint m1 0 0 $width 1.0
    reset_switch_paint ptap 0.3 0.27 [expr {$width - 0.3}] 0.73
    reset_switch_paint ptapc 0.4 0.42 [expr {$width - 0.4}] 0.58
    reset_switch_paint m1 0 [expr {$height - 1.0}] $width $height
    reset_switch_paint ntap [expr {$x_sw + 0.3}] [expr {$height - 0.73}] [expr {$x_inv + 1.13}] [expr {$height - 0.27}]
    reset_switch_paint ntapc [expr {$x_sw + 0.4}] [expr {$height - 0.58}] [expr {$x_inv + 1.03}] [expr {$height - 0.42}]

    # inverter sources to the rails
    reset_switch_paint m1 [expr {$x_inv + 0.84}] 1.0 [expr {$x_inv + 1.1}] [expr {$y_n + 0.61}]
    reset_switch_paint m1 [expr {$x_inv + 0.84}] [expr {$y_p + 1.3}] [expr {$x_inv + 1.1}] [expr {$height - 1.0}]

    # RST: the two gate contacts sit 0.19 um apart, so poly and Metal1 bridge them
    reset_switch_paint poly [expr {$x_inv + 0.565}] [expr {$y_n + 1.0}] [expr {$x_inv + 0.865}] [expr {$y_p + 0.1}]
    reset_switch_paint m1 [expr {$x_inv + 0.585}] [expr {$y_n + 0.82}] [expr {$x_inv + 0.845}] [expr {$y_p + 0.23}]
    reset_switch_paint m1 [expr {$x_inv + 0.585}] [expr {$y_n + 0.82}] $width [expr {$y_n + 1.08}]
    reset_switch_port RST m1 3 [expr {$width - 0.4}] [expr {$y_n + 0.82}] $width [expr {$y_n + 1.08}]

    # RSTB: drains joined left of the gate contacts, then along the row's foot to XMSW's gate
    reset_switch_paint m1 [expr {$x_inv + 0.145}] [expr {$y_n + 0.25}] [expr {$x_inv + 0.405}] [expr {$y_p + 1.3}]
    reset_switch_paint m1 [expr {$x_sw + 0.585}] [expr {$y_p + 0.07}] [expr {$x_inv + 0.405}] [expr {$y_p + 0.23}]

    # COL leaves on Metal2 from the middle of XMSW's left strip
    set y [expr {$y_p + 1.87}]
    reset_switch_paint via1 [expr {$x_sw + 0.36}] [expr {$y - 0.1}] [expr {$x_sw + 0.56}] [expr {$y + 0.1}]
    reset_switch_paint m2 0 [expr {$y - 0.15}] [expr {$x_sw + 0.61}] [expr {$y + 0.15}]
    reset_switch_port COL m2 4 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]

    # OUT rises above the device, clear of COL's strip, and leaves on Metal2 below the VDD rail
    set y [expr {$y_p + 3.85}]
    reset_switch_paint m1 [expr {$x_sw + 0.84}] [expr {$y_p + 3.3}] [expr {$x_sw + 1.1}] [expr {$y + 0.15}]
    reset_switch_paint via1 [expr {$x_sw + 0.87}] [expr {$y - 0.1}] [expr {$x_sw + 1.07}] [expr {$y + 0.1}]
    reset_switch_paint m2 0 [expr {$y - 0.15}] [expr {$x_sw + 1.12}] [expr {$y + 0.15}]
    reset_switch_port OUT m2 5 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]

    reset_switch_port VDD m1 1 0 [expr {$height - 1.0}] 1.0 $height
    reset_switch_port VSS m1 2 0 0 1.0 1.0
}
