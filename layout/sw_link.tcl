source [file join [file dirname [info script]] common.tcl]
load sw_link -silent

# nfet in an isolated p-well on b; the deep n-well's ring is the pfet's n-well on a
set wn 4
set wp 4
device MN sky130_fd_pr__nfet_01v8_lvt 0 0 w $wn l 0.35 nf 1 guard 1 botc 0
device MP sky130_fd_pr__pfet_01v8_lvt 4.1 0 w $wp l 0.35 nf 1 guard 1 botc 0
box [um -2.4] [um -4.3] [um 2.4] [um 4.3]
sky130::deep_nwell_draw
area nwell 2.8 -3.095 3.1 3.095

# p-well tap to b
area li 0.235 -0.3 0.975 0.3

# drains to a, sources to b
foreach x {-0.32 3.78} {
    area m1 [expr {$x - 0.16}] -0.01 [expr {$x + 0.16}] 0.31
    area via1 [expr {$x - 0.13}] 0.02 [expr {$x + 0.13}] 0.28
}
foreach x {0.32 4.42} {
    area m1 [expr {$x - 0.16}] -0.47 [expr {$x + 0.16}] -0.15
    area via1 [expr {$x - 0.13}] -0.44 [expr {$x + 0.13}] -0.18
}

# n-well tap to a
area mcon 3.125 -0.9 3.295 0.9
area m1 3.05 -0.96 3.37 0.96
area via1 3.08 0.02 3.34 0.28
pin a m2 -0.48 -0.01 3.94 0.31
pin b m2 0.16 -0.47 4.58 -0.15

# gates
pin en m1 -0.155 [expr {$wn / 2.0 + 0.16}] 0.155 5.2
pin enb m1 3.945 [expr {$wp / 2.0 + 0.16}] 4.255 5.2

# substrate tie
box [um 6.315] [um -1] [um 6.485] [um 1]
sky130::subconn_draw
area mcon 6.315 -0.8 6.485 0.8
pin vss m1 6.285 -0.86 6.515 0.86

gds write $env(GDS_OUT)/sw_link.gds
quit -noprompt
