# charge_amp: the boost timing at the foot of a column left of the OTA, the reset
# switch in the gap right of the OTA, and the feedback array at the right edge,
# level with the OTA's top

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
    set array_y 39.5
    set array_width 53.2
    set width [expr {$array_x + $array_width}]
    place Xboost boost_timing 0 $boost_y corner 270h
    place Xota ota $ota_x 0 corner
    place Xrst reset_switch $switch_x $switch_y corner
    place Xcf feedback_array $array_x $array_y corner

    # Leaf pins in charge_amp's frame
    set inn_y 65.9
    set inp_y 66.6
    set out_y 33.625
    set ibias_y 24.3
    set bst_y 50.805
    set bstb_y 54.805
    set vcm_x [expr {$ota_right + 0.3}]
    set col_drop_x [expr {$array_x + 3.1}]
    set col_drop_y [expr {$array_y + 37.5}]
    set bar_y $col_drop_y
    set array_out_x [expr {$array_x + ($array_width - 6.2) * 0.8 + 5.85}]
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

    # COL: INN over to the reset switch, then up and over to the array's drop,
    # which lands by a via on the COL bar
    hline metal2 [expr {$ota_right - 0.4}] [expr {$switch_col_x + 0.15}] $inn_y 0.15
    vline metal2 $switch_col_x [expr {$switch_y + 7.0}] [expr {$col_drop_y + 0.2}] 0.15
    hline metal2 [expr {$switch_col_x - 0.15}] [expr {$col_drop_x + 0.2}] $col_drop_y 0.2

    # VCM: INP up the gap beside COL's riser to the top edge
    hline metal2 [expr {$ota_right - 0.4}] [expr {$vcm_x + 0.2}] $inp_y 0.15
    via 2 3 $vcm_x $inp_y
    vline metal3 $vcm_x [expr {$inp_y - 0.2}] $height 0.15

    # OUT: along the foot of the array to the right edge, with drops from the array and the switch
    hline metal2 [expr {$ota_right - 0.4}] $width $out_y 0.3
    vline metal3 $array_out_x [expr {$out_y - 0.3}] [expr {$array_y + 0.4}] 0.2
    via 2 3 $array_out_x $out_y
    vline metal2 $switch_out_x [expr {$out_y - 0.3}] [expr {$switch_y + 0.3}] 0.15

    # RST: Metal4 along the VSS rail, then up the gap on Metal3 to the switch's
    # driver, which stays below COL
    set bus_y 0.55
    set riser_x [expr {$switch_x + 4.1}]
    vline metal2 $rst_x 0 [expr {$boost_y - 0.05}] 0.15
    vline metal1 $rst_x [expr {$boost_y - 0.35}] [expr {$boost_y + 0.3}] 0.13
    via 1 2 $rst_x [expr {$boost_y - 0.2}]
    via 2 3 $rst_x $bus_y
    via 3 4 $rst_x $bus_y
    hline metal4 $rst_x $riser_x $bus_y 0.15
    via 3 4 $riser_x $bus_y
    vline metal3 $riser_x $bus_y $switch_rst_y 0.15
    via 2 3 $riser_x $switch_rst_y
    via 1 2 $riser_x $switch_rst_y
    hline metal1 [expr {$switch_x + 3.4}] $riser_x $switch_rst_y 0.13

    # TEST down to the bottom edge
    vline metal2 $test_x 0 [expr {$boost_y - 0.05}] 0.15
    vline metal1 $test_x [expr {$boost_y - 0.35}] [expr {$boost_y + 0.3}] 0.13
    via 1 2 $test_x [expr {$boost_y - 0.2}]

    # BST and BSTB up the left column to the OTA's boost switches
    set top [expr {$boost_y + 18.6}]
    foreach x [list $bstb_x $bst_x] y [list $bstb_y $bst_y] {
        vline metal1 $x [expr {$top - 0.3}] [expr {$top + 0.95}] 0.13
        via 1 2 $x [expr {$top + 0.8}]
        vline metal2 $x [expr {$top + 0.65}] [expr {$y + 0.15}] 0.15
        hline metal2 [expr {$x - 0.15}] [expr {$ota_x + 0.4}] $y 0.15
    }

    # IBIAS hops the BST and BSTB lines on Metal3
    hline metal3 0 [expr {$ota_x - 0.5}] $ibias_y 0.15
    via 2 3 [expr {$ota_x - 0.7}] $ibias_y
    hline metal2 [expr {$ota_x - 0.85}] [expr {$ota_x + 0.4}] $ibias_y 0.15

    # Ports, in the schematic's order
    pin VDD 1 metal1 0 78.9 1.0 $height
    pin VSS 2 metal1 0 0 1.0 1.0
    pin VCM 3 metal3 [expr {$vcm_x - 0.15}] [expr {$height - 0.3}] [expr {$vcm_x + 0.15}] $height
    pin IBIAS 4 metal3 0 [expr {$ibias_y - 0.15}] 0.4 [expr {$ibias_y + 0.15}]
    pin RST 5 metal2 [expr {$rst_x - 0.15}] 0 [expr {$rst_x + 0.15}] 0.3
    pin TEST 6 metal2 [expr {$test_x - 0.15}] 0 [expr {$test_x + 0.15}] 0.3
    pin COL 7 metal6 [expr {$array_x + 17.8}] [expr {$bar_y - 0.82}] [expr {$array_x + 19.6}] [expr {$bar_y + 0.82}]
    pin OUT 8 metal2 [expr {$width - 0.4}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]
}
