# coordinates in um, from the project's root: make layout

# a div2.mag left by an earlier run would be loaded in place of a new cell
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag div2.gds]
load div2
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# landing pads longer in one direction, for the via enclosure rules
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# the kit's generators place a device by the lower left corner of its fixed box
proc device {name type cx cy halfw halfh args} {
    box [expr {$cx - $halfw}]um [expr {$cy - $halfh}]um [expr {$cx - $halfw}]um [expr {$cy - $halfh}]um
    magic::gencell sky130::$type $name {*}$args
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# the master latch sits left of x = 35 and the slave, its mirror image, right of it, so
# mn/mp and outp/outn see equal wiring, and each latch's pairs mirror about its own axis.
# rows from the bottom: tail sources with the bias diode between them, clock switches,
# latch pairs, loads, vdd rail, coupling capacitors; the bias resistors stand on the left
set xm 22.0
set xs 48.0
set yt 2.5
set ysw 9.1
set yl 18.8
set yr 31.8

set lvt {w 8 l 0.15 nf 1 topc 1 botc 0 viagb 100}
set lvt6 {w 6 l 0.15 nf 1 topc 1 botc 0 viagb 100}

# tail sources and bias diode
device M2 sky130_fd_pr__nfet_01v8 $xm $yt 10.01 1.785 w 2 l 0.3 nf 32 topc 1 botc 1 viagb 100
device M3 sky130_fd_pr__nfet_01v8 $xs $yt 10.01 1.785 w 2 l 0.3 nf 32 topc 1 botc 1 viagb 100
device M1 sky130_fd_pr__nfet_01v8 35.0 $yt 1.75 1.785 w 2 l 0.3 nf 4 topc 1 botc 1 viagb 100

# clock switches, drains toward the latch axis
device M4 sky130_fd_pr__nfet_01v8_lvt 19.5 $ysw 0.79 3.63 {*}$lvt6
device M5 sky130_fd_pr__nfet_01v8_lvt 24.5 $ysw 0.79 3.63 {*}$lvt6
device M11 sky130_fd_pr__nfet_01v8_lvt 45.5 $ysw 0.79 3.63 {*}$lvt6
device M10 sky130_fd_pr__nfet_01v8_lvt 50.5 $ysw 0.79 3.63 {*}$lvt6

# latch pairs: hold, sense | sense, hold; the 6 um devices share the 8 um ones' bottom edge
set yh [expr {$yl - 1.0}]
device M8 sky130_fd_pr__nfet_01v8_lvt 18.1 $yh 0.79 3.63 {*}$lvt6
device M6 sky130_fd_pr__nfet_01v8_lvt 20.7 $yl 0.79 4.63 {*}$lvt
device M7 sky130_fd_pr__nfet_01v8_lvt 23.3 $yl 0.79 4.63 {*}$lvt
device M9 sky130_fd_pr__nfet_01v8_lvt 25.9 $yh 0.79 3.63 {*}$lvt6
device M15 sky130_fd_pr__nfet_01v8_lvt 44.1 $yh 0.79 3.63 {*}$lvt6
device M13 sky130_fd_pr__nfet_01v8_lvt 46.7 $yl 0.79 4.63 {*}$lvt
device M12 sky130_fd_pr__nfet_01v8_lvt 49.3 $yl 0.79 4.63 {*}$lvt
device M14 sky130_fd_pr__nfet_01v8_lvt 51.9 $yh 0.79 3.63 {*}$lvt6

# loads
device R6 sky130_fd_pr__res_high_po_2p85 19.4 $yr 1.99 5.645 w 2.85 l 6 viagb 100
device R5 sky130_fd_pr__res_high_po_2p85 24.6 $yr 1.99 5.645 w 2.85 l 6 viagb 100
device R8 sky130_fd_pr__res_high_po_2p85 45.4 $yr 1.99 5.645 w 2.85 l 6 viagb 100
device R7 sky130_fd_pr__res_high_po_2p85 50.6 $yr 1.99 5.645 w 2.85 l 6 viagb 100

# coupling and common-mode capacitors, C1 and C2 either side of the axis
device C1 sky130_fd_pr__cap_mim_m3_1 28.4 45.5 5.93 5.2 w 10 l 10
device C2 sky130_fd_pr__cap_mim_m3_1 41.6 45.5 5.93 5.2 w 10 l 10
device C3 sky130_fd_pr__cap_mim_m3_1 15.3 45.5 5.93 5.2 w 10 l 10

# bias resistors, vcm ends level at the top
device R4 sky130_fd_pr__res_high_po_0p35 1.6 31.2 0.74 30.645 w 0.35 l 56 viagb 100
device R3 sky130_fd_pr__res_high_po_0p35 4.0 42.2 0.74 19.645 w 0.35 l 34 viagb 100
device R1 sky130_fd_pr__res_high_po_0p35 6.4 48.2 0.74 13.645 w 0.35 l 22 viagb 100
device R2 sky130_fd_pr__res_high_po_0p35 8.8 48.2 0.74 13.645 w 0.35 l 22 viagb 100

# vss: bottom rail, straps at both sides, and the guard rings' bottom edges of each row
rect metal1 0.5 0.0 60.0 0.9
rect metal1 10.5 0.0 11.5 35.0
rect metal1 59.0 0.0 60.0 27.0
rect metal1 10.5 5.355 60.0 5.585
rect metal1 10.5 14.055 60.0 14.285
rect metal1 10.5 26.04 60.0 26.27
rect metal1 5.685 34.44 10.5 34.67
rect metal1 3.285 22.44 10.5 22.67
rect metal1 1.475 0.6 1.725 1.2

# vdd rail and the loads' upper ends
rect metal1 3.5 38.0 55.0 39.0
foreach x {19.4 24.6 45.4 50.6} {
    rect metal1 [expr {$x - 1.405}] 34.775 [expr {$x + 1.405}] 38.0
}
via1 4.0 24.2
rect metal2 3.85 24.07 4.15 38.63
via1 4.0 38.5

# tail sources: sources on the vss track, drains on tail1 and tail2, gates on one ibias bar
rect metal2 10.5 1.85 60.0 2.15
via1 11.0 2.0
via1 59.5 2.0
for {set k 0} {$k <= 32} {incr k} {
    foreach xc [list $xm $xs] {
        set x [expr {$xc - 9.44 + 0.59 * $k}]
        if {$k % 2 == 0} { via1 $x 2.0 } else { via1 $x 3.0 }
    }
}
rect metal2 [expr {$xm - 9.0}] 2.85 [expr {$xm + 9.0}] 3.15
rect metal2 [expr {$xs - 9.0}] 2.85 [expr {$xs + 9.0}] 3.15
rect metal1 12.71 3.66 57.29 3.89
rect metal1 12.71 1.11 57.29 1.34

# bias diode: drains and gates on ibias
foreach k {0 2 4} { via1 [expr {35.0 - 1.18 + 0.59 * $k}] 2.0 }
foreach k {1 3} { via1 [expr {35.0 - 1.18 + 0.59 * $k}] 3.0 }
rect metal2 34.28 2.85 36.76 3.15
rect metal2 36.44 2.85 36.76 3.91
via1 36.6 3.775

# tail1 and tail2 up to the switches' sources
rect metal2 19.15 6.95 24.85 7.25
via1 19.28 7.1
via1 24.72 7.1
via2 22.0 7.1
via2 22.0 3.0
rect metal3 21.8 2.84 22.2 7.26
rect metal2 45.15 6.95 50.85 7.25
via1 45.28 7.1
via1 50.72 7.1
via2 48.0 7.1
via2 48.0 3.0
rect metal3 47.8 2.84 48.2 7.26

# clock tracks: each feed joins its track halfway between the two gates it drives
rect metal2 19.35 12.95 45.65 13.25
rect metal2 24.35 13.55 50.65 13.85
foreach {x y} {19.5 13.1 45.5 13.1 24.5 13.7 50.5 13.7} {
    rect metal1 [expr {$x - 0.145}] [expr {$ysw + 3.005}] [expr {$x + 0.145}] [expr {$y + 0.13}]
    via1 $x $y
}

# switch drains up to samp and hold
foreach {xd xj yj} {19.72 20.3 16.2 24.28 23.7 15.4 45.72 46.3 15.4 50.28 49.7 16.2} {
    via1 $xd 10.6
    rect metal2 [expr {min($xd, $xj) - 0.13}] 10.45 [expr {max($xd, $xj) + 0.16}] 10.75
    via2 $xj 10.6
    rect metal3 [expr {$xj - 0.2}] 10.44 [expr {$xj + 0.2}] [expr {$yj + 0.16}]
    via2 $xj $yj
}

# latch sources: samp on the sense pairs, hold on the hold pairs
rect metal2 20.14 16.05 23.65 16.35
rect metal2 46.35 16.05 49.86 16.35
rect metal2 17.75 15.25 26.25 15.55
rect metal2 43.75 15.25 52.25 15.55
foreach x {20.48 23.52 46.48 49.52} { via1 $x 16.2 }
foreach x {17.88 26.12 43.88 52.12} { via1 $x 15.4 }

# latch drains: mn and mp in the master, outn and outp in the slave
rect metal2 18.19 19.75 21.05 20.05
rect metal2 22.95 19.75 25.81 20.05
rect metal2 44.19 19.75 47.05 20.05
rect metal2 48.95 19.75 51.81 20.05
foreach x {18.32 20.92 23.08 25.68 44.32 46.92 49.08 51.68} { via1 $x 19.9 }

# gate tracks outn, outp, mn, mp; outn and outp run on to the right edge
rect metal2 17.0 23.65 61.0 23.95
rect metal2 17.0 24.25 61.0 24.55
rect metal2 17.0 24.85 53.5 25.15
rect metal2 17.0 25.45 53.5 25.75
foreach {x ypad y} {18.1 20.805 25.6 20.7 22.805 23.8 23.3 22.805 24.4 25.9 20.805 25.0
                    44.1 20.805 24.4 46.7 22.805 25.6 49.3 22.805 25.0 51.9 20.805 23.8} {
    rect metal1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] [expr {$y + 0.13}]
    via1 $x $y
}

# each output node joins its load, its gate track and its drain track on one metal3 riser
foreach {x y} {19.4 25.0 24.6 25.6 45.4 23.8 50.6 24.4} {
    via1 $x 28.4
    rect metal2 [expr {$x - 0.16}] 27.44 [expr {$x + 0.16}] 28.53
    via2 $x 27.6
    rect metal3 [expr {$x - 0.2}] 19.74 [expr {$x + 0.2}] 27.76
    via2 $x $y
    via2 $x 19.9
}

# clock feeds from the coupling capacitors, and the bias resistors' ends
rect metal3 32.3 12.94 32.7 40.5
rect metal3 37.3 13.54 37.7 40.5
via2 32.5 13.1
via2 37.5 13.7
rect metal2 6.27 36.05 32.66 36.35
rect metal2 8.67 35.25 37.66 35.55
via1 6.4 36.2
via1 8.8 35.4
via2 32.5 36.2
via2 37.5 35.4

# vcm: resistor tops to the upper plate of C3
rect metal1 1.475 60.95 11.0 61.25
via1 10.8 61.1
rect metal2 10.67 60.95 12.0 61.25
via2 11.8 61.1
rect metal3 11.6 52.0 12.0 61.3
via3 11.8 52.2
rect metal4 11.6 50.0 12.0 52.4

# C3 lower plate to vss
rect metal3 10.8 33.74 11.2 40.5
via2 11.0 33.9
via1 11.0 34.5
rect metal2 10.84 33.74 11.16 34.63

# ports
pin inp metal4 25.0 44.5 26.0 45.5 1
pin inn metal4 38.0 44.5 39.0 45.5 2
pin outp metal2 60.0 24.25 61.0 24.55 3
pin outn metal2 60.0 23.65 61.0 23.95 4
pin ibias metal1 12.8 3.66 13.8 3.89 5
pin vdd metal1 52.0 38.0 55.0 39.0 6
pin vss metal1 56.0 0.0 60.0 0.9 7

select top cell
writeall force
gds write div2
quit -noprompt
