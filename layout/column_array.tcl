# column_array: 16 weight cells abutted, a dummy unit at each end of the
# column of units, the write driver on top

# Dummy unit, drawn by the unit procedure without a strap and tied to VSS.
# Its top plate reaches over a Metal5 patch beyond the plate's edge (side -1
# below the plate, 1 above) and drops on it through TopVia1. The bottom-plate
# contact then runs on Metal4 to the VSS line at x_vss.
proc column_array_dummy {name y side x_vss} {
    unit $name 0 $y 0
    if {$side < 0} {
        set patch [list [expr {$y - 1.1}] $y]
        set via_y [expr {$y - 0.8}]
        set strap [list [expr {$via_y - 0.63}] [expr {$y + 1.2}]]
    } else {
        set patch [list [expr {$y + 6.2}] [expr {$y + 7.4}]]
        set via_y [expr {$y + 7.0}]
        set strap [list [expr {$y + 5.0}] [expr {$via_y + 0.63}]]
    }
    paint_box metal5 1.6 [lindex $patch 0] 4.9 [lindex $patch 1]
    paint_box metal6 2.28 [lindex $strap 0] 3.92 [lindex $strap 1]
    paint_box via5 [expr {3.1 - 0.31}] [expr {$via_y - 0.31}] [expr {3.1 + 0.31}] [expr {$via_y + 0.31}]
    hline metal4 5.65 [expr {$x_vss + 0.2}] [expr {$y + 3.1}] 0.2
    via 3 4 $x_vss [expr {$y + 3.1}]
}

proc draw_column_array {} {
    load column_array
    units microns

    set rows 16
    set pitch 7.4
    set width 10.4

    # Lines of the weight cell
    set x_bl 0.3
    set x_blb 3.2
    set x_vdd 5.3
    set x_vss 6.75
    set x_vref 10.0

    # Heights: COL's exit run at the foot, the lower dummy, the rows, a gap
    # wide enough for TopMetal1 spacing beyond row 15's strap, the upper dummy
    # and the driver.
    set y_dummy_low 4.8
    set y_row0 [expr {$y_dummy_low + $pitch}]
    set y_rows_top [expr {$y_row0 + $rows * $pitch}]
    set y_dummy_high [expr {$y_rows_top + 2.2}]
    set y_driver [expr {$y_dummy_high + 8.0}]
    set height [expr {$y_driver + 6.0}]

    # rows, row 0 at the foot
    for {set row 0} {$row < $rows} {incr row} {
        place x$row weight_cell 0 [expr {$y_row0 + $row * $pitch}] origin
    }
    place XDRIVER write_driver 0 $y_driver origin

    # dummies at both ends of the column of units
    column_array_dummy CDLOW $y_dummy_low -1 $x_vss
    column_array_dummy CDHIGH $y_dummy_high 1 $x_vss

    # bit lines and supplies over the gap and the upper dummy to the driver
    foreach x [list $x_bl $x_blb] {
        vline metal2 $x $y_rows_top $y_driver 0.1
    }
    foreach x [list $x_vdd $x_vss] {
        vline metal3 $x $y_rows_top $y_driver 0.1
    }
    vline metal3 $x_vref $y_rows_top $height 0.1

    # VSS down past the lower dummy's tie
    vline metal3 $x_vss [expr {$y_dummy_low - 1.0}] $y_row0 0.1

    # Row 15's COL strap ends 1.2 um into the gap: a VSS shield under it up to the dummy
    paint_box metal4 0 [expr {$y_rows_top - 0.2}] $width $y_dummy_high
    via 3 4 $x_vss [expr {$y_rows_top + 1.1}]

    # COL leaves row 0's top plate eastwards, passes the lower dummy on its
    # east side and turns back under it to the unit column's centre at the foot.
    set col_east 7.06
    set col_top [expr {$y_row0 + 2.44}]
    paint_box metal6 5.0 [expr {$y_row0 + 0.8}] [expr {$col_east + 1.64}] $col_top
    paint_box metal6 $col_east 0 [expr {$col_east + 1.64}] $col_top
    paint_box metal6 2.28 0 [expr {$col_east + 1.64}] 1.64

    # Row 0's select_b and plate PMOS gates lie under that run: VSS on Metal4 between
    paint_box metal4 6.3 $y_row0 [expr {$col_east + 1.84}] [expr {$y_row0 + 2.6}]
    via 3 4 $x_vss [expr {$y_row0 + 1.8}]

    # Ports
    pin VDD 1 metal3 [expr {$x_vdd - 0.1}] [expr {$height - 0.3}] [expr {$x_vdd + 0.1}] $height
    pin VSS 2 metal3 [expr {$x_vss - 0.1}] [expr {$height - 0.3}] [expr {$x_vss + 0.1}] $height
    pin VREF 3 metal3 [expr {$x_vref - 0.1}] [expr {$height - 0.3}] [expr {$x_vref + 0.1}] $height
    pin DIN 4 metal3 3.8 [expr {$height - 0.3}] 4.0 $height
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y_row0 + $row * $pitch}]
        pin WL$row [expr {5 + $row}] metal3 0 [expr {$y + 0.9}] 0.3 [expr {$y + 1.1}]
        pin X$row [expr {21 + $row}] metal3 0 [expr {$y + 0.2}] 0.3 [expr {$y + 0.4}]
    }
    pin COL 37 metal6 2.28 0 3.92 1.64
}
