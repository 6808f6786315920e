# ==============================================================================
# common.tcl   drawing helpers shared by the layout scripts
# ==============================================================================

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# terminal positions and extents of a kit device cell, relative to its origin
proc device_shape {def} {
    global shapes
    if {[info exists shapes($def)]} {return $shapes($def)}
    load $def
    select top cell
    set shape [dict create bbox [box values]]
    foreach terminal {D G S} {
        findlabel $terminal
        dict set shape $terminal [lrange [box values] 0 1]
    }
    select clear
    set shapes($def) $shape
    return $shape
}
