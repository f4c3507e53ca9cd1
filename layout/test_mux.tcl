# test_mux: OUT to PAD through XRSER and the transmission gate, with the TEST inverter and the well switch

proc draw_test_mux {} {
    load test_mux
    units microns

    set height 16.5
    # NMOS gate pads face the PMOS gate pads across one channel
    set gate_n 7.52
    set gate_p 8.7
    # inverter, the VDD well's pull-up, the well switch, the gate devices, the PAD riser
    set x_inv 3.6
    set x_up 4.9
    set x_well 9.8
    set x_gate 12.6
    set x_pad 14.55
    set width 14.8

    # Devices. Origins follow from the gate pads: a generated device keeps its
    # pad 0.22 um beyond its diffusion, and its diffusion 0.095 um off centre.
    place XRSER rppd 1.2 4.4 origin w 1 l 4.5 bar 0 guard 0 vias 0
    set common {topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0}
    place XMINVN sg13_lv_nmos $x_inv 7.145 origin w 0.5 l 0.13 nf 1 {*}$common
    place XMWELLN sg13_lv_nmos $x_well 7.145 origin w 0.5 l 0.13 nf 1 {*}$common
    place XMGATEN sg13_lv_nmos $x_gate 4.395 origin w 6 l 0.13 nf 2 {*}$common
    set common {topc 0 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0}
    place XMINVP sg13_lv_pmos $x_inv 9.325 origin w 1 l 0.13 nf 1 {*}$common
    place XMWELLUP sg13_lv_pmos $x_up 9.075 origin w 0.5 l 0.13 nf 1 {*}$common
    place XMWELLP sg13_lv_pmos $x_well 9.075 origin w 0.5 l 0.13 nf 1 {*}$common
    place XMGATEP sg13_lv_pmos $x_gate 11.825 origin w 6 l 0.18 nf 4 {*}$common

    # VSS rail and substrate tie
    paint_box metal1 0 0 $width 1.0
    tap psc psd 0.3 0.32 [expr {$width - 0.3}] 0.68

    # Wells. They sit 3.3 um apart because each carries a generated buried
    # layer (NBL.c), and 1.1 um above the NMOS diffusion (NBL.e).
    set well_vdd [list 2.7 5.7]
    set well_sw [list 9.0 14.3]
    foreach {x0 x1} [concat $well_vdd $well_sw] {
        paint_box nwell $x0 8.4 $x1 [expr {$height - 0.1}]
        paint_box metal1 $x0 [expr {$height - 1.0}] $x1 $height
        tap nsc nsd [expr {$x0 + 0.4}] [expr {$height - 0.88}] [expr {$x1 - 0.4}] [expr {$height - 0.52}]
    }
    paint_box metal1 0 [expr {$height - 1.0}] [lindex $well_vdd 0] $height

    # TEST: every NMOS gate on one line, the inverter's bridge, and the VDD well's PMOS gates
    paint_box metal1 [expr {$x_inv - 0.13}] [expr {$gate_n - 0.08}] [expr {$x_gate + 0.385}] [expr {$gate_n + 0.08}]
    vline metal1 $x_inv [expr {$gate_n - 0.08}] [expr {$gate_p + 0.08}] 0.13
    paint_box metal1 [expr {$x_inv - 0.13}] [expr {$gate_p - 0.08}] [expr {$x_up + 0.13}] [expr {$gate_p + 0.08}]
    via 1 2 [expr {$x_inv + 0.7}] $gate_n
    hline metal2 0 [expr {$x_inv + 0.85}] $gate_n 0.15

    # TEST_B: the inverter's drains joined beside its gate bridge, then over the
    # well gap on Metal3 and down onto the switched well's gate line
    paint_box metal1 [expr {$x_inv - 0.57}] 6.87 [expr {$x_inv - 0.31}] 9.85
    via 1 3 [expr {$x_inv - 0.44}] 9.5
    set drop [expr {$x_well + 1.1}]
    hline metal3 [expr {$x_inv - 0.44}] $drop 9.5 0.2
    vline metal3 $drop $gate_p 9.5 0.2
    via 1 3 $drop $gate_p
    paint_box metal1 [expr {$x_well - 0.13}] [expr {$gate_p - 0.08}] [expr {$x_gate + 0.97}] [expr {$gate_p + 0.08}]

    # Inverter and pull-up sources to the rails
    vline metal1 [expr {$x_inv + 0.255}] 1.0 7.23 0.13
    vline metal1 [expr {$x_inv + 0.255}] 9.85 [expr {$height - 1.0}] 0.13
    vline metal1 [expr {$x_up - 0.255}] 9.35 [expr {$height - 1.0}] 0.13

    # WELL: pull-up, both well-switch devices and the switched well's tap
    via 1 2 [expr {$x_up + 0.255}] 9.17
    via 1 2 [expr {$x_well - 0.255}] 9.17
    via 1 2 [expr {$x_well - 0.255}] 7.05
    hline metal2 [expr {$x_up + 0.255}] [expr {$x_well - 0.255}] 9.17 0.15
    vline metal2 [expr {$x_well - 0.255}] 7.05 9.17 0.15
    vline metal1 [expr {$x_well - 0.255}] 9.35 [expr {$height - 1.0}] 0.13

    # MID: a bus over each gate device, joined through the well switch's drains
    set mid_n 5.6
    set mid_p 10.5
    via 1 2 [expr {$x_well + 0.255}] 7.05
    via 1 2 [expr {$x_well + 0.255}] 9.17
    vline metal2 [expr {$x_well + 0.255}] $mid_n $mid_p 0.15
    hline metal2 [expr {$x_well + 0.255}] [expr {$x_gate + 0.51}] $mid_n 0.15
    hline metal2 [expr {$x_well + 0.255}] [expr {$x_gate + 1.12}] $mid_p 0.15
    foreach dx {-0.51 0.51} {
        via 1 2 [expr {$x_gate + $dx}] $mid_n
    }
    foreach dx {-1.12 0 1.12} {
        via 1 2 [expr {$x_gate + $dx}] $mid_p
    }

    # MID from the resistor's upper head on Metal3
    via 1 3 1.2 6.93
    vline metal3 1.2 $mid_n 6.93 0.2
    hline metal3 1.2 [expr {$x_well + 1.2}] $mid_n 0.2
    via 2 3 [expr {$x_well + 1.2}] $mid_n

    # PAD: a bus over each gate device, up the right edge
    set pad_n 3.0
    set pad_p 13.5
    via 1 2 $x_gate $pad_n
    foreach dx {-0.56 0.56} {
        via 1 2 [expr {$x_gate + $dx}] $pad_p
    }
    hline metal2 $x_gate $width $pad_n 0.15
    hline metal2 [expr {$x_gate - 0.56}] $width $pad_p 0.15
    paint_box metal2 [expr {$width - 0.5}] [expr {$pad_n - 0.15}] $width [expr {$pad_p + 0.15}]

    # OUT from the resistor's lower head to the left edge
    via 1 2 1.2 1.87
    hline metal2 0 1.35 1.87 0.15

    pin VDD 1 metal1 0 [expr {$height - 1.0}] 1.0 $height
    pin VSS 2 metal1 0 0 1.0 1.0
    pin TEST 3 metal2 0 [expr {$gate_n - 0.15}] 0.3 [expr {$gate_n + 0.15}]
    pin OUT 4 metal2 0 1.72 0.3 2.02
    pin PAD 5 metal2 [expr {$width - 0.5}] [expr {$pad_n - 0.15}] $width [expr {$pad_p + 0.15}]
}
