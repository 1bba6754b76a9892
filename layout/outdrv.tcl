# Delayed output driver

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stack contacts at one point, from li1 or metal1 up to metal2 or metal3
proc via {x y from to} {
    set levels {li m1 m2 m3}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        switch [lindex $levels $i] {
            li { pad mcon $x $y 0.17 0.17; pad metal1 $x $y 0.32 0.32 }
            m1 { pad metal1 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26; pad metal2 $x $y 0.32 0.32 }
            m2 { pad metal2 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28; pad metal3 $x $y 0.40 0.40 }
        }
    }
}

# Stack a narrow via onto a finger of a multi-finger device
proc finger_via {x y to} {
    pad metal1 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.26 0.32
    if {$to eq "m3"} {
        pad metal2 $x $y 0.28 0.40
        pad via2 $x $y 0.28 0.28
        pad metal3 $x $y 0.40 0.40
    }
}

proc place_cell {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell sky130_fd_sc_hd__$cell
    identify $name
}

# Place a kit device with its fixed box's lower left corner at x y
proc place_device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 1
}

proc port_label {name layer x y n} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $n
}

puts "outdrv: placing the row"
load outdrv -silent
place_cell tapvpwrvgnd_1 xtap0 -0.92 0
place_cell inv_1 xin -0.46 0
place_cell or2_1 xphd 0.92 0
sideways
place_cell dfxtp_1 xff 3.22 0
place_cell inv_4 xdrv1 10.58 0
place_cell tapvpwrvgnd_1 xtap1 12.88 0

puts "outdrv: placing the delay inverters and the pad stage"
place_device nfet_01v8 MND1 0 -2.59 w 0.42 l 3.2 nf 1
place_device nfet_01v8 MND2 6 -2.59 w 0.42 l 3.5 nf 1
place_device pfet_01v8 MPD1 0 3.4 w 1 l 3.2 nf 1
place_device pfet_01v8 MPD2 6 3.4 w 1 l 3.5 nf 1
place_device nfet_01v8 MN1 12 -6.17 w 4 l 0.15 nf 8
place_device pfet_01v8 MP1 12 3.4 w 4 l 0.15 nf 16

# Merge the PMOS wells with the row's
rect nwell -0.265 2.835 21.085 9.325

puts "outdrv: wiring the delay chain"
# Feed PH1E to the input inverter
via 0.025 1.195 li m1
rect metal1 -1.52 1.035 0.185 1.355

# Wire D_0 to the first long inverter
via 0.5 1.2 li m2
rect metal2 0.34 1.04 1.52 1.36
via 1.42 -1.11 m1 m2
via 1.42 3.91 m1 m2
rect metal2 1.32 -1.11 1.52 3.91

# Wire D_1 to the second long inverter
via 4.06 -1.595 m1 m2
via 4.06 4.73 m1 m2
rect metal2 3.96 -1.595 4.16 4.73
via 4.06 2.0 m2 m3
via 7.6 -1.11 m1 m2
via 7.6 3.91 m1 m2
rect metal2 7.5 -1.11 7.7 3.91
via 7.6 2.0 m2 m3
rect metal3 1.91 1.83 7.6 2.17

# Wire D_2 to the pulse gate
via 6.57 -1.595 m1 m2
via 6.57 4.73 m1 m2
rect metal2 6.47 -1.595 6.67 4.73
via 6.57 1.17 m2 m3
rect metal3 2.7 1.0 6.57 1.34
via 2.9 0.95 li m3

# Wire D_1 to the pulse gate
via 2.08 0.95 li m3
rect metal3 1.91 0.95 2.25 2.17

# Clock the flop from PHD
via 1.2 1.45 li m1
via 3.485 1.45 li m1
rect metal1 1.04 1.29 3.645 1.61
# Name the pulse, which the benches reach, in the extracted netlist
box 2.3um 1.45um 2.3um 1.45um
label PHD FreeSans 0.2um 0 0 0 c metal1

# Bring Y to the flop
via 4.78 0.9 li m2

# Wire Q to the predriver
via 10.41 1.2 li m1
via 11.0 1.2 li m1
rect metal1 10.25 1.04 11.16 1.36

puts "outdrv: tying sources and guard rings"
# Tie long inverter sources to their rings
foreach {x y} {0 4.73 0 -1.595} {
    via $x $y li m1
    rect metal1 -0.085 [expr {$y - 0.16}] 0.685 [expr {$y + 0.16}]
}
foreach {x y} {10.93 4.73 10.93 -1.595} {
    via $x $y li m1
    rect metal1 10.245 [expr {$y - 0.16}] 11.015 [expr {$y + 0.16}]
}

# Tie long inverter rings to the rails
foreach x {2.6 8.6} {
    pad mcon $x 3.4 0.17 0.17
    rect metal1 [expr {$x - 0.3}] 2.9 [expr {$x + 0.3}] 3.515
    pad mcon $x -0.6 0.17 0.17
    rect metal1 [expr {$x - 0.3}] -0.715 [expr {$x + 0.3}] -0.2
}

puts "outdrv: wiring the pad stage"
# Wire QB to both gate rows
via 12.58 1.2 li m2
via 12.58 -1.04 m1 m2
via 12.58 3.91 m1 m2
rect metal2 12.48 -1.04 12.68 3.91

# Join the gate rows
rect metal1 12.42 3.795 21.01 4.025
rect metal1 13.145 8.435 21.01 8.665
rect metal1 20.53 3.795 21.01 8.665
rect metal1 12.42 -1.225 17.09 -0.995
rect metal1 12.665 -5.775 17.09 -5.545
rect metal1 16.69 -5.775 17.09 -0.995

# Join the drains to DOUT on metal2
rect metal2 12.92 1.2 19.9 1.6
for {set k 1} {$k < 16} {incr k 2} {
    set x [expr {12.57 + 0.48 * $k}]
    rect metal2 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] 8.2
    foreach y {4.7 5.5 7.0 7.8} { finger_via $x $y m2 }
}
for {set k 1} {$k < 8} {incr k 2} {
    set x [expr {12.57 + 0.48 * $k}]
    rect metal2 [expr {$x - 0.13}] -5.3 [expr {$x + 0.13}] 1.2
    foreach y {-5.0 -4.2 -2.6 -1.8} { finger_via $x $y m2 }
}

# Tie the sources to the rails on metal3
for {set k 0} {$k <= 16} {incr k 2} { finger_via [expr {12.57 + 0.48 * $k}] 6.23 m3 }
for {set k 0} {$k <= 8} {incr k 2} { finger_via [expr {12.57 + 0.48 * $k}] -3.385 m3 }
rect metal3 11.8 6.03 20.45 6.43
rect metal3 11.8 -3.585 16.61 -3.185
via 12.0 6.23 li m3
via 12.0 -3.385 li m3
via 12.0 2.72 m1 m3
via 12.0 0 m1 m3
rect metal3 11.8 2.72 12.2 6.23
rect metal3 11.8 -3.385 12.2 0

puts "outdrv: labelling the ports"
rect metal1 -1.52 2.48 -0.32 2.96
rect metal1 -1.52 -0.24 -0.32 0.24
port_label VDD metal1 -1.22 2.72 1
port_label VSS metal1 -1.22 0 2
port_label Y metal2 4.78 0.9 3
port_label PH1E metal1 -1.37 1.195 4
port_label DOUT metal2 19.6 1.4 5

puts "outdrv: checking"
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "outdrv: DRC $why at [lmap v $b {expr {$v * 0.005}}]"
    }
}
puts "outdrv: [drc list count total] Magic DRC errors"
puts "outdrv: area [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"

gds write outdrv.gds
puts "outdrv: wrote outdrv.gds"
quit -noprompt
