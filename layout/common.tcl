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

# mirror a placed cell about its own centre
proc flip {name} {
    select cell $name
    sideways
    select clear
}

# contact stacks centred on x y, with pads that meet the enclosure rules
proc via1_at {x y} {
    area m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    area m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    area m2 [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    area m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    area via2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3_at {x y} {
    area m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    area m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    area via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
