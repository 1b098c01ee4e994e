source [file join [file dirname [info script]] common.tcl]
load sw_out -silent

# pfet in its own n-well on vout, nfet on the substrate
set wp 4
set wn 1
device MP sky130_fd_pr__pfet_01v8_lvt 0 0 w $wp l 0.35 nf 1 guard 1 botc 0
device MN sky130_fd_pr__nfet_01v8_lvt 3.2 0 w $wn l 0.35 nf 1 guard 1 botc 0

# drains to a, sources to b
foreach x {-0.32 2.88} {
    area m1 [expr {$x - 0.16}] -0.01 [expr {$x + 0.16}] 0.31
    area via1 [expr {$x - 0.13}] 0.02 [expr {$x + 0.13}] 0.28
}
foreach x {0.32 3.52} {
    area m1 [expr {$x - 0.16}] -0.47 [expr {$x + 0.16}] -0.15
    area via1 [expr {$x - 0.13}] -0.44 [expr {$x + 0.13}] -0.18
}
pin a m2 -0.48 -0.01 3.04 0.31
pin b m2 0.16 -0.47 3.68 -0.15

# gates
pin enb m1 -0.155 [expr {$wp / 2.0 + 0.16}] 0.155 3.4
pin en m1 3.045 [expr {$wn / 2.0 + 0.16}] 3.355 2.0

# well and substrate ties on the rings' left sides
area mcon -0.975 -1 -0.805 1
pin vout m1 -1.005 -1.06 -0.775 1.06
area mcon 2.225 -0.5 2.395 0.5
pin vss m1 2.195 -0.56 2.425 0.56

gds write $env(GDS_OUT)/sw_out.gds
quit -noprompt
