# Drawing helpers shared by the integrator and its trim array, in um on Magic's 5 nm internal grid

# A box between two corners given in any order
proc paint_rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200)}}]
    paint $layer
}

# Squares centred on one point, from a list of layer and side pairs
proc paint_via {layers x y} {
    foreach {layer size} $layers {
        set half [expr {round($size * 100)}]
        set cx [expr {round($x * 200)}]
        set cy [expr {round($y * 200)}]
        box values [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
        paint $layer
    }
}

# Labels each port on its shape, in the order given, and prints the cell's box and the label places.
# ports is a flat list of name, layer and the shape's corners in um.
proc label_ports {cell ports} {
    set index 0
    set lines {}
    foreach {name layer x1 y1 x2 y2} $ports {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
        label $name center $layer
        port make [incr index]
        lappend lines [format "port %-6s %-7s label at (%.3f, %.3f)" $name $layer \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    select top cell
    set bbox [lmap v [box values] {expr {$v / 200.0}}]
    puts "$cell bounding box (um): $bbox"
    puts [join $lines \n]
    select clear
}
