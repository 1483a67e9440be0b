# Geometry helpers for the layout scripts (Magic, units of um)

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    foreach name {x0 y0 x1 y1} {set $name [snap [set $name]]}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square via of the given size centred at x y, with both metals 0.05 um around it
proc via {layer x y {size 0.32}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    set half [expr {$size / 2.0 + 0.05}]
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical wire of width w from y0 to y1 at x
proc vwire {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# bounding box {x0 y0 x1 y1} of a generated cell, measured by placing it in a scratch cell
proc cell_size {name} {
    global cell_sizes
    if {![info exists cell_sizes($name)]} {
        load scratch_measure
        box values 0 0 0 0
        getcell $name
        set bbox [box values]
        set cell_sizes($name) [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                                   [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
        select top cell
        select area
        delete
    }
    return $cell_sizes($name)
}

# place a generated cell with its lower left corner at x y
proc place {name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $name
    return [box values]
}
