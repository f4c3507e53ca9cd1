# Feedback capacitor Cf: 16 units, dummies below and at both sides, COL bar on top

proc feedback_array_active {column row} {
    expr {$column >= 1 && $column <= 4 && $row >= 1}
}

proc draw_feedback_array {} {
    load feedback_array

    # Rows keep the column array's 7.4 um pitch, so a unit's strap and its
    # neighbours above and below are those of a Cu. Columns stand 9.4 um
    # apart, which the one-wide array has no match for: the wider gap keeps
    # a top plate's fringe to its side neighbours' bottom plates small.
    set pitch 7.4
    set pitch_x 9.4
    set columns 6
    set rows 5
    set width [expr {($columns - 1) * $pitch_x + 6.2}]

    # units: counted ones strapped north to the COL bar, dummies without straps
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch}]
            if {[feedback_array_active $column $row]} {
                unit CF[expr {($row - 1) * 4 + $column - 1}] $x $y $pitch
            } else {
                unit CD$column$row $x $y 0
            }
        }
    }

    # Dummy ring, U-shaped: plates joined to their neighbours on TopMetal1 and
    # Metal5 stacked, with a TopVia1 between, so top and bottom are one net.
    set ring {}
    for {set row 0} {$row < $rows - 1} {incr row} {
        lappend ring [list 0 $row 0 1] [list [expr {$columns - 1}] $row 0 1]
    }
    for {set column 0} {$column < $columns - 1} {incr column} {
        lappend ring [list $column 0 1 0]
    }
    foreach link $ring {
        lassign $link column row east north
        set x [expr {$column * $pitch_x + 3.1}]
        set y [expr {$row * $pitch + 3.1}]
        if {$east} {
            set strap [list [expr {$x + 1.9}] [expr {$y - 0.82}] [expr {$x + $pitch_x - 1.9}] [expr {$y + 0.82}]]
        } else {
            set strap [list [expr {$x - 0.82}] [expr {$y + 1.9}] [expr {$x + 0.82}] [expr {$y + $pitch - 1.9}]]
        }
        paint_box metal6 {*}$strap
        paint_box metal5 {*}$strap
        set via_x [expr {$x + $east * $pitch_x / 2}]
        set via_y [expr {$y + $north * $pitch / 2}]
        via 5 6 $via_x $via_y -cut
    }

    # COL bar across the counted columns' straps, out to a drop above the left dummies
    set bar_y [expr {($rows - 1) * $pitch + 3.1 + 4.8}]
    set bar_left 2.28
    set bar_right [expr {4 * $pitch_x + 3.1 + 0.82}]
    paint_box metal6 $bar_left [expr {$bar_y - 0.82}] $bar_right [expr {$bar_y + 0.82}]
    set drop_x 3.1
    via 2 6 $drop_x $bar_y
    pin COL 1 metal2 [expr {$drop_x - 0.2}] [expr {$bar_y - 0.2}] [expr {$drop_x + 0.2}] [expr {$bar_y + 0.2}]

    # OUT on Metal4 under the counted plates: a line along each row's
    # contacts, a trunk down the right column's contacts, then Metal3 under
    # the bottom dummies to the lower edge
    set contact_left [expr {1 * $pitch_x + 5.85}]
    set out_x [expr {4 * $pitch_x + 5.85}]
    for {set row 1} {$row < $rows} {incr row} {
        hline metal4 [expr {$contact_left - 0.2}] [expr {$out_x + 0.2}] [expr {$row * $pitch + 3.1}] 0.2
    }
    vline metal4 $out_x [expr {$pitch + 2.9}] [expr {($rows - 1) * $pitch + 3.3}] 0.2
    via 3 4 $out_x [expr {$pitch + 3.1}]
    vline metal3 $out_x 0 [expr {$pitch + 3.3}] 0.2
    pin OUT 2 metal3 [expr {$out_x - 0.2}] 0 [expr {$out_x + 0.2}] 0.4

    # VSS: rail with a substrate tie under the bottom dummies, their contacts
    # joined on Metal4 and dropped to the rail at both ends
    paint_box m1 0 0 $width 1.0
    paint_box ptap 0.3 0.27 [expr {$width - 0.3}] 0.73
    paint_box ptapc 0.4 0.42 [expr {$width - 0.4}] 0.58
    set left 5.85
    set right [expr {($columns - 1) * $pitch_x + 5.85}]
    hline metal4 [expr {$left - 0.2}] [expr {$right + 0.2}] 3.1 0.2
    foreach x [list $left $right] {
        vline metal4 $x 0.3 [expr {($rows - 1) * $pitch + 3.3}] 0.2
        via 1 4 $x 0.5
    }
    pin VSS 3 m1 0 0 1.0 1.0
}
