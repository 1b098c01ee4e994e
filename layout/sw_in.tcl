source [file join [file dirname [info script]] common.tcl]
load sw_in -silent

# nfet in an isolated p-well on a; the deep n-well's ring is on b
device MN sky130_fd_pr__nfet_01v8_lvt 0 0 w 4 l 0.35 nf 2 guard 1 botc 0
box [um -2.72] [um -4.3] [um 2.72] [um 4.3]
sky130::deep_nwell_draw

# p-well tap to a
area li 0.555 -0.3 1.2 0.3

# outer fingers to a, middle one to b
foreach x {-0.64 0.64} {
    area m1 [expr {$x - 0.16}] -0.01 [expr {$x + 0.16}] 0.31
    area via1 [expr {$x - 0.13}] 0.02 [expr {$x + 0.13}] 0.28
}
area m1 -0.16 -0.47 0.16 -0.15
area via1 -0.13 -0.44 0.13 -0.18

# ring tap to b
area mcon 2.665 -0.9 2.835 0.9
area m1 2.635 -0.96 2.865 0.96
area m1 2.59 -0.47 2.91 -0.15
area via1 2.62 -0.44 2.88 -0.18
pin a m2 -0.8 -0.01 0.8 0.31
pin b m2 -0.16 -0.47 2.91 -0.15

# gates
area m1 -0.475 2.005 0.475 2.235
pin en m1 -0.155 2.005 0.155 5.2

# substrate tie
box [um 3.9] [um -1] [um 4.07] [um 1]
sky130::subconn_draw
area mcon 3.9 -0.8 4.07 0.8
pin vss m1 3.87 -0.86 4.1 0.86

gds write $env(GDS_OUT)/sw_in.gds
quit -noprompt
