# Drawing helpers shared by every block script; coordinates in um

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc hline {layer x0 x1 y half} {
    paint_box $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vline {layer x y0 y1 half} {
    paint_box $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Tap: contact area, diffusion 0.07 around it
proc tap {contact diffusion x0 y0 x1 y1} {
    paint_box $diffusion [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    paint_box $contact $x0 $y0 $x1 $y1
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Place a kit device (sg13_*, rppd, cap_cmim: generated with the given
# parameters) or a drawn cell of the project. anchor picks the point that
# lands on (x, y): the device's own origin, the centre of its bounding box,
# or its lower left corner. Cells take an orientation (0, 90, 270h, ...).
proc place {name what x y anchor args} {
    box values 0 0 0 0
    if {[string match sg13_* $what] || $what in {rppd rhigh rsil cap_cmim}} {
        magic::gencell sg13g2::$what $name {*}$args
    } else {
        set orientation [expr {[llength $args] ? [lindex $args 0] : 0}]
        getcell $what child 0 0 $orientation
        identify $name
    }
    select cell $name
    switch $anchor {
        origin {
            set cell [instance list celldef]
            delete
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $cell child 0 0
            identify $name
        }
        centre {
            set size [box values]
            move to [expr {$x - ([lindex $size 2] - [lindex $size 0]) / 2.0}] \
                [expr {$y - ([lindex $size 3] - [lindex $size 1]) / 2.0}]
        }
        corner {
            move to ${x}um ${y}um
        }
        default {
            error "place $name: anchor $anchor is not origin, centre or corner"
        }
    }
    select clear
}

# Via stack centred on (x, y) from metal `from` up to metal `to` (6 is
# TopMetal1). Every metal of the stack gets its landing pad; with -cut the
# two end metals are left to the caller's wires.
proc via {x y from to {ends pads}} {
    # cut half size, then the lower and the upper metal's pad, per level
    set cut   {1 0.1  2 0.1  3 0.1  4 0.1  5 0.31}
    set lower {1 {0.13 0.15} 2 {0.2 0.2} 3 {0.2 0.2} 4 {0.2 0.2} 5 {0.41 0.41}}
    set upper {1 {0.15 0.15} 2 {0.2 0.2} 3 {0.2 0.2} 4 {0.2 0.2} 5 {0.82 0.82}}
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get $cut $level]
        paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        foreach {metal pads} [list $level $lower [expr {$level + 1}] $upper] {
            if {$ends eq "-cut" && ($metal == $from || $metal == $to)} continue
            lassign [dict get $pads $level] half_x half_y
            paint_box metal$metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}

# Capacitor unit: a 5 x 5 um cap_cmim with its lower left corner at (x, y),
# a TopMetal1 strap from its top plate north across the gap to the next
# unit's plate (reach up, the row pitch), and its bottom-plate contact, a
# Metal4 to Metal5 via in the plate's east margin. The last unit of a chain
# takes a reach of 5.3, a stub that still crosses its own plate's margin.
# The array's Cu and the feedback array's units are both drawn here, so that
# every unit carries the same fringe.
proc unit {name x y reach} {
    place $name cap_cmim $x $y corner w 5 l 5 guard 0
    set centre_x [expr {$x + 3.1}]
    set centre_y [expr {$y + 3.1}]
    paint_box metal6 [expr {$centre_x - 0.82}] [expr {$centre_y + 1.9}] \
        [expr {$centre_x + 0.82}] [expr {$centre_y + $reach - 1.9}]
    via [expr {$x + 5.85}] $centre_y 4 5
}
