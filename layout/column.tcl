# column: the array over the feedback array's COL bar, the test mux beside OUT

proc draw_column {} {
    load column
    units microns

    # Leaf origins. The array's unit column sits over the COL bar, so COL drops
    # straight onto it on TopMetal1. The mux faces OUT across a 1 um gap.
    set amp_width 242.6
    set amp_height 80.1
    set array_x 206.9
    set array_y 81.3
    set array_height 146.8
    set mux_x [expr {$amp_width + 1.0}]
    set out_y 33.625
    set mux_y [expr {$out_y - 1.87}]
    set mux_width 14.8
    set mux_height 16.5
    place Xamp charge_amp 0 0 corner
    place Xarray column_array $array_x $array_y corner
    place Xmux test_mux $mux_x $mux_y corner

    # COL: the array's foot to the bar, the shortest TopMetal1 run
    set col_x [expr {$array_x + 3.1}]
    set bar_y [expr {39.5 + 37.5}]
    paint_box metal6 [expr {$col_x - 0.82}] [expr {$bar_y - 0.82}] [expr {$col_x + 0.82}] [expr {$array_y + 1.64}]

    # OUT across the gap to the mux
    hline metal2 [expr {$amp_width - 0.4}] [expr {$mux_x + 0.3}] $out_y 0.15

    # VDD: the array's line down to the amplifier's top rail, the mux's rail up to it
    set array_vdd_x [expr {$array_x + 5.3}]
    vline metal3 $array_vdd_x [expr {$amp_height - 0.6}] [expr {$array_y + 12.4}] 0.1
    via 1 3 $array_vdd_x [expr {$amp_height - 0.6}]
    paint_box metal1 [expr {$amp_width - 0.4}] [expr {$amp_height - 1.2}] [expr {$mux_x + 1.0}] $amp_height
    paint_box metal1 $mux_x [expr {$mux_y + $mux_height - 1.0}] [expr {$mux_x + 1.0}] $amp_height

    # VSS: the array's line over to the right of the mux and down to the
    # amplifier's bottom rail, which the mux's rail joins
    set array_vss_x [expr {$array_x + 6.75}]
    set vss_x [expr {$mux_x + $mux_width + 1.0}]
    set vss_y [expr {$array_y + 4.0}]
    hline metal3 [expr {$array_vss_x - 0.1}] [expr {$vss_x + 0.3}] $vss_y 0.3
    vline metal3 $vss_x 0.5 [expr {$vss_y + 0.3}] 0.3
    paint_box metal1 [expr {$amp_width - 0.4}] 0 [expr {$vss_x + 0.5}] 1.0
    via 1 3 $vss_x 0.5
    paint_box metal1 [expr {$mux_x + $mux_width - 1.0}] 0.5 [expr {$mux_x + $mux_width}] [expr {$mux_y + 1.0}]

    # TEST: from the amplifier's foot along the bottom on Metal3, up the gap to the mux
    set test_x 4.0
    set test_y -1.5
    set gap_x [expr {$amp_width + 0.5}]
    set mux_test_y [expr {$mux_y + 7.52}]
    vline metal2 $test_x $test_y 0.3 0.15
    via 2 3 $test_x $test_y
    hline metal3 [expr {$test_x - 0.2}] [expr {$gap_x + 0.15}] $test_y 0.15
    vline metal3 $gap_x [expr {$test_y - 0.15}] $mux_test_y 0.15
    via 2 3 $gap_x $mux_test_y
    hline metal2 [expr {$gap_x - 0.2}] [expr {$mux_x + 0.3}] $mux_test_y 0.15

    # Ports, in the schematic's order, each on a patch over its leaf's pin
    set ports {}
    lappend ports VDD metal1 [list 0 [expr {$amp_height - 1.0}] 1.0 $amp_height]
    lappend ports VSS metal1 [list 0 0 1.0 1.0]
    lappend ports VREF metal3 [list [expr {$array_x + 9.9}] [expr {$array_y + $array_height - 0.3}] \
        [expr {$array_x + 10.1}] [expr {$array_y + $array_height}]]
    lappend ports VCM metal3 [list [expr {184.2 + 0.15}] [expr {$amp_height - 0.3}] [expr {184.2 + 0.45}] $amp_height]
    lappend ports IBIAS metal3 [list 0 24.15 0.4 24.45]
    lappend ports DIN metal3 [list [expr {$array_x + 3.8}] [expr {$array_y + $array_height - 0.3}] \
        [expr {$array_x + 4.0}] [expr {$array_y + $array_height}]]
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$array_y + 12.2 + $row * 7.4}]
        lappend ports WL$row metal3 [list $array_x [expr {$y + 0.9}] [expr {$array_x + 0.3}] [expr {$y + 1.1}]]
    }
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$array_y + 12.2 + $row * 7.4}]
        lappend ports X$row metal3 [list $array_x [expr {$y + 0.2}] [expr {$array_x + 0.3}] [expr {$y + 0.4}]]
    }
    lappend ports RST metal2 [list 3.25 0 3.55 0.3]
    lappend ports TEST metal3 [list [expr {$test_x - 0.2}] [expr {$test_y - 0.15}] [expr {$test_x + 0.2}] [expr {$test_y + 0.15}]]
    lappend ports OUT metal2 [list $amp_width [expr {$out_y - 0.15}] [expr {$amp_width + 0.4}] [expr {$out_y + 0.15}]]
    lappend ports PAD metal2 [list [expr {$mux_x + $mux_width - 0.5}] [expr {$mux_y + 5.0}] \
        [expr {$mux_x + $mux_width}] [expr {$mux_y + 6.0}]]
    set index 1
    foreach {name layer area} $ports {
        paint_box $layer {*}$area
        pin $name $index $layer {*}$area
        incr index
    }
}
