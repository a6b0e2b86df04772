# mask hints are given in microns
units microns

proc um {value} {
    return [format %.3fum $value]
}

proc rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# a via with square metal pads; level 1 joins metal1 and metal2
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc tag {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}
