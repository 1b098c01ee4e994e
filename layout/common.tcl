# shared drawing helpers for the pump core's cells; coordinates in um

proc um {value} { return "${value}um" }

proc area {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# kit device from Magic's generator, centred on x y; returns its centre and size
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set scale [expr {[cif scale out] * 1.0}]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * $scale}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * $scale}]
    move to [um [expr {$x - $width / 2}]] [um [expr {$y - $height / 2}]]
    select clear
    return [list $x $y $width $height]
}

# metal pin with its label, made a port
proc pin {name layer x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
