source [file join [file dirname [info script]] common.tcl]
load pump_cell -silent

# cell outline and net tracks on m3: the band above the devices takes every net that reaches a
# capacitor or a gate, the band below only the rails and the drivers' inner node
set edge 51.0
set rails {vout run bst1 bst2 pu1 pu2 phi1 phi2 vin vss}
set above {gn1 gn2 gp1 gp2 x h nb1 nb2 b1 b2 in out runb top1 top2 bot1 bot2 phi1 bst1 pu1 vout run pu2 bst2 phi2}
set below {vin vss s1 s2}
set y 4.5
foreach net $above {
    set track(A,$net) $y
    set y [expr {$y + ($net in $rails ? 3.5 : 0.8)}]
}
set y -4.5
foreach net $below {
    set track(B,$net) $y
    set y [expr {$y - ($net in $rails ? 2.0 : 0.8)}]
}

# small capacitors' contacts above the band, flying capacitors above the eleven-unit CN columns
set reach [expr {$track(A,[lindex $above end]) + 1.5}]
set lift [expr {$reach + 48.1 + 146.85}]

# m2 from a pad at x y to the net's track in a band
proc drop {band net x y} {
    global track landings
    set ty $track($band,$net)
    area m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2_at $x $ty
    lappend landings($band,$net) $x
}

# one transistor: columns, gate and ring from the generator's geometry; sign 1 puts the source
# column on the left, -1 mirrors it; a drain taken up moves the gate contact over the source.
# w is the total width as in the schematic; two fingers share a middle drain
proc transistor {name kind w l nf x sign source gate drain ring strap up} {
    set w [expr {double($w) / $nf}]
    device $name sky130_fd_pr__${kind}fet_01v8_lvt $x 0 w $w l $l nf $nf guard 1 botc 0
    if {$sign < 0} { flip $name }
    if {$kind eq "p"} {
        set column -0.18; set gate_y [expr {$w / 2 + 0.025}]; set ring_top [expr {$w / 2 + 0.74}]
    } else {
        set column -0.155; set gate_y [expr {$w / 2 + 0.005}]; set ring_top [expr {$w / 2 + 0.715}]
    }
    if {$l > 0.5} {
        set offset 0.645; set half 1.3; set ring_x [expr {$up ? 1.15 : 0.9}]
    } else {
        set offset 0.32; set half 0.975; set ring_x [expr {$up ? 0.82 : 0.6}]
    }
    set pitch [expr {2 * $offset}]
    set spread [expr {($nf - 1) * $offset}]
    set half [expr {$half + $spread}]
    set ring_x [expr {$ring_x + $spread}]
    set bottom [expr {$column - $w / 2}]
    set top [expr {$column + $w / 2}]
    if {$nf == 1} {
        set xs [list [expr {$x - $sign * $offset}]]
        set xd [expr {$x + $sign * $offset}]
        set xg [expr {$up ? $x - $sign * 0.3 : $x}]
    } else {
        set xs [list [expr {$x - $pitch}] [expr {$x + $pitch}]]
        set xd $x
        set xg [expr {$x - $sign * $pitch}]
    }

    # gate, the fingers' contacts joined in m1
    set gate_reach [expr {$spread + 0.155}]
    area m1 [expr {min($xg - 0.16, $x - $gate_reach)}] $gate_y [expr {max($xg + 0.16, $x + $gate_reach)}] [expr {$gate_y + 0.23}]
    via1_at $xg [expr {$gate_y + 0.16}]
    drop A $gate $xg [expr {$gate_y + 0.16}]

    # drain, and source unless it is strapped to the ring
    if {$up} {
        via1_at $xd [expr {$top - 0.16}]
        drop A $drain $xd [expr {$top - 0.16}]
    } else {
        via1_at $xd [expr {$bottom + 0.16}]
        drop B $drain $xd [expr {$bottom + 0.16}]
    }
    if {$strap} {
        set xs [lindex $xs 0]
        set inner [expr {$x - $sign * $half}]
        area li [expr {min($xs, $inner)}] [expr {$column - 0.1}] [expr {max($xs, $inner)}] [expr {$column + 0.1}]
    } else {
        foreach column_x $xs {
            via1_at $column_x [expr {$bottom + 0.16}]
            drop B $source $column_x [expr {$bottom + 0.16}]
        }
    }

    # ring tap: substrate rings down to vss, well rings up
    if {$ring eq "vss"} {
        set rx [expr {$x - $sign * ($spread + 0.75)}]
        set ry [expr {0.085 - $ring_top}]
        area mcon [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
        via1_at $rx $ry
        drop B vss $rx $ry
    } elseif {$ring ne ""} {
        set rx [expr {$x + $sign * $ring_x}]
        set ry [expr {$ring_top - 0.085}]
        area mcon [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
        via1_at $rx $ry
        drop A $ring $rx $ry
    }
}

# capacitor of n 2.5 um units in one column, both plates taken down to the band
proc small_cap {name n x sign top bottom} {
    global reach
    set y [expr {$reach + 1.8 + ($n == 1 ? 1.45 : 2.05 * $n - 0.6)}]
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 2.5 l 2.5 nx 1 ny $n
    if {$sign < 0} { flip $name }
    set strip [expr {$n == 1 ? 0.24 : 0.26}]
    foreach {dx half net} [list -0.73 0.2 $top 1.92 $strip $bottom] {
        set px [expr {$x + $sign * $dx}]
        area m4 [expr {$px - $half}] [expr {$reach - 0.25}] [expr {$px + $half}] $y
        via3_at $px $reach
        via2_at $px $reach
        drop A $net $px $reach
    }
}

# flying capacitor, 2 by 9 units of 22.2 by 30 um, so that the tile is no wider than the device row;
# each plate's columns are joined by an m3 strap under the array
proc flying_cap {name x y sign top bottom xtop xbottom} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 22.2 l 30 nx 2 ny 9
    if {$sign < 0} { flip $name }
    foreach {rel width strap net xend} [list -0.86 0.26 -144.15 $bottom $xbottom 24.4 0.26 -144.15 $bottom $xbottom \
            -13.36 0.26 -146.35 $top $xtop 11.9 0.26 -146.35 $top $xtop] {
        set px [expr {$x + $sign * $rel}]
        set py [expr {$y + $strap}]
        area m4 [expr {$px - $width}] [expr {$py - 0.5}] [expr {$px + $width}] [expr {$y - 134.0}]
        via3_at $px $py
        area m3 [expr {min($px, $xend) - 0.22}] [expr {$py - 0.25}] [expr {max($px, $xend) + 0.22}] [expr {$py + 0.25}]
    }
    via2_at $xbottom [expr {$y - 144.15}]
    drop A $bottom $xbottom [expr {$y - 144.15}]
    via2_at $xtop [expr {$y - 146.35}]
    drop A $top $xtop [expr {$y - 146.35}]
}

proc partner {net} {
    if {[regexp {^(gn|gp|top|bot|b|nb|s|bst|pu|phi)([12])$} $net -> stem digit]} {
        return $stem[expr {3 - $digit}]
    }
    return $net
}

# left half by distance from the centre line; the right half is the mirror image with 1 and 2 exchanged
set left {
    MRN1 n 0.42 0.35 1 1.5   in   gn2  gn1  {}   1 1
    MN1  n 2    0.35 1 4.5   in   gn1  top1 {}   1 1
    MP1  p 3    0.35 1 8.39  out  gp1  top1 out  1 1
    MRP1 p 0.42 1    1 12.9  h    gp2  gp1  h    1 1
    MGE1 p 0.42 1    1 25.7  vout nb1  b1   vout 1 1
    MGA1 p 0.42 1    1 28.6  vout bst1 nb1  vout 1 1
    MGB1 p 0.42 1    1 31.5  vout run  nb1  vout 1 1
    MGF1 n 0.42 0.35 1 34.5  vss  nb1  b1   vss  1 1
    MGC1 n 0.42 0.35 1 37.1  s1   bst1 nb1  {}   0 1
    MGD1 n 0.42 0.35 1 39.7  vss  run  s1   vss  1 0
    MU1  n 4    0.35 2 42.6  vin  pu1  bot1 {}   0 1
    MD1  n 2    0.35 1 45.5  vss  phi2 bot1 vss  1 1
    MH1  n 0.42 0.35 1 48.1  vss  runb bot1 vss  1 1
}
foreach {name kind w l nf x source gate drain ring strap up} $left {
    transistor $name $kind $w $l $nf -$x 1 $source $gate $drain $ring $strap $up
    transistor [string map {1 2} $name] $kind $w $l $nf $x -1 [partner $source] [partner $gate] \
        [partner $drain] [partner $ring] $strap $up
}

# isolated p-well on in for both halves; its ring merges with the n-wells of the switch pfets, on out
box [um -6.9] [um -3.3] [um 6.9] [um 3.3]
sky130::deep_nwell_draw

# the four rings joined in li, tapped to in on the outer side of MN1 and MN2
foreach {x1 x2} {-3.6 -2.4 -0.6 0.6 2.4 3.6} {
    area li $x1 -0.1 $x2 0.1
}
foreach x {-5.32 5.32} {
    area mcon [expr {$x - 0.085}] 1.045 [expr {$x + 0.085}] 1.215
    via1_at $x 1.13
    drop A in $x 1.13
}

# shared devices: MX in a p-well on out, whose ring merges with the n-wells of MRP2 and MT on h
transistor MRA p 0.42 1    1 -17.2  1 vout run  runb vout 1 1
transistor MRB n 0.42 0.35 1 -20.2  1 vss  run  runb vss  1 1
transistor MX  n 0.42 0.35 1 17.115 1 out  gn1  x    out  1 1
transistor MT  p 0.42 1    1 21.33  1 h    gp1  x    h    1 1
box [um 14.715] [um -2.6] [um 19.515] [um 2.6]
sky130::deep_nwell_draw

# gate and well capacitors
small_cap CP1 10 -8.55 1  gp1 nb1
small_cap CN1 11 -2.85 1  gn1 b2
small_cap CN2 11 2.85  -1 gn2 b1
small_cap CP2 10 8.55  -1 gp2 nb2
small_cap CX  1 16.8  1  x   b1
small_cap CD  7 24.68 1  x   out
small_cap CH  2 33.9  1  h   out

# flying capacitors
flying_cap C1 -26.2 $lift 1  top1 bot1 -12.5 -41.0
flying_cap C2 26.2  $lift -1 top2 bot2 12.5  41.0

# tracks, with the rails and ports running to the cell's edges
foreach key [array names landings] {
    lassign [split $key ,] band net
    set xs [lsort -real $landings($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in $rails} { set x1 -$edge }
    if {$net eq "in"} { set x1 [expr {0.4 - $edge}] }
    if {$net in $rails || $net eq "out"} { set x2 $edge }
    set y $track($band,$net)
    set half [expr {$net in $rails ? 0.15 : 0.2}]
    area m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# in steps up to the level of out at the left edge, so that abutted cells join out to in
set jog [expr {0.6 - $edge}]
area m2 [expr {$jog - 0.13}] $track(A,in) [expr {$jog + 0.13}] $track(A,out)
via2_at $jog $track(A,in)
via2_at $jog $track(A,out)
area m3 -$edge [expr {$track(A,out) - 0.2}] [expr {$jog + 0.2}] [expr {$track(A,out) + 0.2}]
pin in m3 -$edge [expr {$track(A,out) - 0.2}] [expr {$jog + 0.2}] [expr {$track(A,out) + 0.2}]

foreach net $rails {
    set band [expr {[info exists track(A,$net)] ? "A" : "B"}]
    set y $track($band,$net)
    pin $net m3 -$edge [expr {$y - 0.15}] [expr {1.0 - $edge}] [expr {$y + 0.15}]
}
pin out m3 [expr {$edge - 1.0}] [expr {$track(A,out) - 0.2}] $edge [expr {$track(A,out) + 0.2}]

gds write $env(GDS_OUT)/pump_cell.gds
quit -noprompt
