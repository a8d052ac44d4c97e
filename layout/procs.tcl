# DRAWING PROCEDURES
# Sourced by every block script. Coordinates in um.

proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.19
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.26
    square via2 $x $y 0.14
}

# Tap ring from the kit's guard ring procedure, centred on (x, y)
proc ring {x y width height params} {
    box ${x}um ${y}um ${x}um ${y}um
    tech unlock *
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $params]
    tech revert
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Two lines that trade tracks at x = cross: the first net takes the first
# track on the left and the second track on the right
proc track {net x nets tracks cross} {
    set index [lsearch $nets $net]
    if {$x > $cross} {set index [expr {1 - $index}]}
    return [lindex $tracks $index]
}
