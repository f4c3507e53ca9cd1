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

# Place a kit device (sg13_*, rppd, cap_cmim, via, dantenna: generated with the given
# parameters) or a drawn cell of the project. anchor picks the point that
# lands on (x, y): the device's own origin, the centre of its bounding box,
# or its lower left corner. Cells take an orientation (0, 90, 270h, ...).
proc place {name what x y anchor args} {
    units microns
    # Generated away from the drawing, except where it is placed by its origin:
    # a generator given a box on an instance of the same device edits that
    # instance instead of adding one.
    if {$anchor eq "origin"} {
        box values 0 0 0 0
    } else {
        box values -1000um -1000um -1000um -1000um
    }
    if {[string match sg13_* $what] || $what in {rppd rhigh rsil cap_cmim via dantenna}} {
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
            move to [expr {$x - ([lindex $size 2] - [lindex $size 0]) / 2.0}]um \
                [expr {$y - ([lindex $size 3] - [lindex $size 1]) / 2.0}]um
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
proc via {from to x y {ends pads}} {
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
# Metal4 to Metal5 via in the plate's east margin. Every unit that is
# counted is drawn here with a reach of 7.4, the array's Cu and the feedback
# array's units alike, so that every unit carries the same fringe. Dummies
# take a reach of 0, no strap.
proc unit {name x y reach} {
    place $name cap_cmim $x $y corner w 5 l 5 guard 0
    set centre_x [expr {$x + 3.1}]
    set centre_y [expr {$y + 3.1}]
    if {$reach > 0} {
        paint_box metal6 [expr {$centre_x - 0.82}] [expr {$centre_y + 1.9}] \
            [expr {$centre_x + 0.82}] [expr {$centre_y + $reach - 1.9}]
    }
    via 4 5 [expr {$x + 5.85}] $centre_y
}

# The generator leaves out the poly between a snake's last finger and its end
# contact (it pops the box before painting it), so that end is open and its
# contact sits inside the SalBlock. Paint the missing 0.13 um link in the
# device cell, as the front end has it, and return the end contact relative
# to the snake's origin.
proc snake_link {name fingers parent} {
    select cell $name
    set device [instance list celldef]
    load $device
    box 0 0 0 0
    findlabel R2
    set x [lindex [box values] 0]
    set y [lindex [box values] 1]
    if {$fingers % 2} {
        paint_box poly [expr {$x - 0.25}] [expr {$y - 0.28}] [expr {$x + 0.25}] [expr {$y - 0.15}]
    } else {
        paint_box poly [expr {$x - 0.25}] [expr {$y + 0.15}] [expr {$x + 0.25}] [expr {$y + 0.28}]
    }
    load $parent
    return [list $x $y]
}


# Magic marks an rppd's tiles while it grows the body's pSD and leaves the marks
# set, so any later GDS write of the same device drops that pSD. Move each
# resistor's paint one micron out and back before a write to give it fresh tiles.
proc refresh_resistors {} {
    foreach cell [cellname list allcells] {
        if {[string match rppd_* $cell]} {
            load $cell
            select top cell
            select area
            move e 1um
            move w 1um
            select clear
        }
    }
}
