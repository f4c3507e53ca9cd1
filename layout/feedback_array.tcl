# Feedback capacitor Cf: 16 cap_cmim units inside a ring of 20 dummy units

proc feedback_array_active {column row} {
    expr {$column >= 1 && $column <= 4 && $row >= 1 && $row <= 4}
}

proc draw_feedback_array {} {
    load feedback_array

    # The 1.2 um gap between bottom plates takes COL's TopVia1 at a corner,
    # and the 2.8 um gap between top plates keeps TopMetal1's 1.64 um spacing.
    set pitch 7.4
    set gap 1.2
    set size [expr {5 * $pitch + 6.2}]

    # units on a 6 x 6 grid
    set unit 0
    set dummy 0
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
                        if {[feedback_array_active $column $row]} {
                place CF$unit cap_cmim $x $y corner w 5 l 5 guard 0
                incr unit
            } else {
                place CD$dummy cap_cmim $x $y corner w 5 l 5 guard 0
                incr dummy
            }
        }
    }

    # plate straps between like neighbours
    # The COL drop's patch replaces the four straps around it, which would leave
    # TopMetal1 notches narrower than 1.64 um.
    set hub {1,2 2,2 1,3 2,3}
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set active [feedback_array_active $column $row]
            set x [expr {$column * $pitch + 3.1}]
            set y [expr {$row * $pitch + 3.1}]
            foreach {east north} {1 0 0 1} {
                set next_column [expr {$column + $east}]
                set next_row [expr {$row + $north}]
                if {$next_column > 5 || $next_row > 5} continue
                if {[feedback_array_active $next_column $next_row] != $active} continue
                if {"$column,$row" in $hub && "$next_column,$next_row" in $hub} continue

                if {$east} {
                    set strap [list [expr {$x + 1.9}] [expr {$y - 0.82}] [expr {$x + $pitch - 1.9}] [expr {$y + 0.82}]]
                } else {
                    set strap [list [expr {$x - 0.82}] [expr {$y + 1.9}] [expr {$x + 0.82}] [expr {$y + $pitch - 1.9}]]
                }
                paint_box m6 {*}$strap
                paint_box m5 {*}$strap

                # dummy top plate to bottom plate, in the gap outside the MIM
                if {!$active} {
                    set via_x [expr {$x + $east * $pitch / 2}]
                    set via_y [expr {$y + $north * $pitch / 2}]
                    paint_box via5 [expr {$via_x - 0.31}] [expr {$via_y - 0.31}] [expr {$via_x + 0.31}] [expr {$via_y + 0.31}]
                }
            }
        }
    }

    # COL drop where the hub's four units meet
    set x [expr {2 * $pitch - $gap / 2}]
    set y [expr {3 * $pitch - $gap / 2}]
    # overlaps each plate corner by 1.2 um, so the joints keep TopMetal1's width
    paint_box m6 [expr {$x - 2.6}] [expr {$y - 2.6}] [expr {$x + 2.6}] [expr {$y + 2.6}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    # COL crosses the whole array on Metal2, so the OTA joins it at the left edge
    # and the column at the right
    via 2 5 $x $y -cut
    paint_box m2 0 [expr {$y - 0.2}] $size [expr {$y + 0.2}]
    pin COL 1 m2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]

    # OUT drop one pitch lower, on a Metal5 patch across four bottom plate corners,
    # and out through the bottom edge over the VSS rail
    set y [expr {2 * $pitch - $gap / 2}]
    paint_box m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    via 2 5 $x $y -cut
    paint_box m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin OUT 2 m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4

    # VSS rail with a substrate tie, fed from the ring under two corner dummies' plate margins
    paint_box m1 0 0 $size 1.0
    paint_box ptap 0.3 0.27 [expr {$size - 0.3}] 0.73
    paint_box ptapc 0.4 0.42 [expr {$size - 0.4}] 0.58
    foreach x [list 3.1 [expr {$size - 3.1}]] {
        via 1 5 $x 0.3 -cut
    }
    pin VSS 3 m1 0 0 1.0 1.0
}
