# Two-phase non-overlapping clock generator

# Phase 2 is drawn as the mirror image of phase 1 about the middle of the shared VPWR rail
set mirror 0
proc Y {y} {
    global mirror
    if {$mirror} { return [expr {5.44 - $y}] }
    return $y
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [Y $y1]
    set y2 [Y $y2]
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stack contacts at one point, from li1 or a metal up to a higher metal
proc via {x y from to} {
    set levels {li m1 m2 m3 m4}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        switch [lindex $levels $i] {
            li { pad mcon $x $y 0.17 0.17; pad metal1 $x $y 0.32 0.32 }
            m1 { pad metal1 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26; pad metal2 $x $y 0.32 0.32 }
            m2 { pad metal2 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28; pad metal3 $x $y 0.40 0.40 }
            m3 { pad metal3 $x $y 0.50 0.50; pad via3 $x $y 0.32 0.32; pad metal4 $x $y 0.50 0.50 }
        }
    }
}

# Place a row cell with its origin at x and its rails at the row's edges
proc place_cell {cell name x} {
    global mirror
    if {$mirror} {
        box ${x}um 2.72um ${x}um 2.72um
        getcell sky130_fd_sc_hd__$cell v
        identify $name
        # Move the flipped cell so that its VGND rail lies on y = 5.44
        select cell $name
        set bbox [lmap v [box values] {expr {$v * 0.005}}]
        set shift [expr {5.44 - ([lindex $bbox 3] - 0.24)}]
        move to [lindex $bbox 0]um [expr {[lindex $bbox 1] + $shift}]um
    } else {
        box ${x}um 0um ${x}um 0um
        getcell sky130_fd_sc_hd__$cell
        identify $name
    }
    select clear
}

# Place a poly resistor lying along x, centred at x y
proc place_resistor {name x y length} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length w 0.35 guard 1
    select cell $name
    clockwise 90
    set half [expr {$length / 2.0 + 2.91}]
    move to [expr {$x - $half}]um [expr {[Y $y] - 1.005}]um
    select clear
}

# Place a MIM capacitor with its plate centred at x y
proc place_mim {name x y size} {
    set left [expr {$size / 2.0 + 0.93}]
    set half [expr {$size / 2.0 + 0.2}]
    box [expr {$x - $left}]um [expr {[Y $y] - $half}]um [expr {$x - $left}]um [expr {[Y $y] - $half}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select clear
}

proc port_label {name layer x y n} {
    set y [Y $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $n
}

# Draw one phase: its row, its RC sections and their wiring
proc draw_phase {n} {
    global mirror
    set mirror [expr {$n == 2}]
    set other [expr {3 - $n}]
    puts "clkgen: placing the row of phase $n"
    place_cell tapvpwrvgnd_1 xtap${n}a 0
    if {$n == 1} {
        place_cell clkbuf_1 xckbuf 0.46
        place_cell clkinv_1 xckinv 1.84
    } else {
        place_cell fill_4 xfill2a 0.46
        place_cell fill_2 xfill2b 2.3
    }
    place_cell nor2_1 xnor$n 3.22
    place_cell buf_1 xgap$n 4.6
    place_cell buf_1 xlead$n 5.98
    place_cell buf_4 xe$n 7.36
    place_cell inv_4 xeb$n 10.12
    place_cell tapvpwrvgnd_1 xtap${n}b 12.42
    place_cell buf_4 xp$n 12.88
    place_cell inv_4 xpb$n 15.64
    if {$n == 1} {
        place_cell buf_2 xcmp 17.94
        place_cell tapvpwrvgnd_1 xtap1c 19.78
    } else {
        place_cell dlygate4sd3_1 xl2d 17.94
        place_cell inv_1 xl2n 21.62
        place_cell and2_2 xdp 23.0
        place_cell nand2_2 xdpb 25.76
        place_cell tapvpwrvgnd_1 xtap2c 28.06
        place_cell nor2_2 xdn 28.52
        place_cell or2_2 xdnb 30.82
        place_cell tapvpwrvgnd_1 xtap2d 33.12
    }

    puts "clkgen: placing the RC sections of phase $n"
    place_resistor Rgap$n 18.65 -1.7 27.5
    place_resistor Rlead$n 13.6 -3.75 9.2
    place_mim Cgap$n 29.0 -10.0 10
    place_mim Clead$n 17.5 -8.5 7

    puts "clkgen: wiring phase $n"
    # Wire G_0 to the gap resistor
    via 3.9 0.6 li m2
    rect metal2 3.8 -1.7 4.0 0.6
    via 3.9 -1.7 m1 m2

    # Wire G_13_RC to its capacitor and buffer
    via 4.875 1.17 li m2
    rect metal2 4.775 -0.55 4.975 1.17
    via 4.875 -0.55 m2 m3
    rect metal3 4.875 -0.75 33.6 -0.35
    via 33.4 -1.7 m1 m3
    # Keep metal3 of other nets 1.34 um from the capacitor's edge
    rect metal3 33.2 -3.3 33.6 -0.55
    rect metal3 32.55 -3.55 33.6 -3.05
    via 32.8 -3.3 m3 m4
    rect metal4 32.55 -5.3 33.05 -3.3

    # Wire G_13 to the early drivers and lead resistor
    via 5.805 1.2 li m1
    via 7.67 1.195 li m1
    via 10.6 1.2 li m1
    rect metal1 5.645 0.45 10.76 0.75
    foreach x {5.805 7.67 10.6} { rect metal1 [expr {$x - 0.16}] 0.45 [expr {$x + 0.16}] 1.2 }
    via 8.3 0.6 m1 m2
    rect metal2 8.2 -3.75 8.4 0.6
    via 8.3 -3.75 m1 m2

    # Wire L_RC to its capacitor and buffer
    via 19.2 -3.75 m1 m2
    rect metal2 19.0 -3.91 19.4 -3.1
    via 19.2 -3.3 m2 m4
    rect metal4 18.95 -5.3 19.45 -3.3
    rect metal3 19.0 -3.3 19.4 -1.25
    rect metal3 6.1 -1.45 19.4 -1.05
    via 6.3 -1.25 m2 m3
    rect metal2 6.2 -1.25 6.4 1.17
    via 6.3 1.17 li m2

    # Wire L to the late drivers and their loads
    via 7.185 1.2 li m1
    via 13.16 1.195 li m1
    if {$n == 1} { set loads {16.1 18.2} } else { set loads {18.37} }
    foreach x $loads { via $x 1.2 li m1 }
    set last [lindex $loads end]
    rect metal1 7.025 1.85 [expr {$last + 0.16}] 2.15
    foreach x [concat {7.185 13.16} $loads] { rect metal1 [expr {$x - 0.16}] 1.2 [expr {$x + 0.16}] 2.15 }

    # Bring the phase outputs up alike
    foreach x {9.14 12.16 17.68} { via $x 1.2 li m2 }
    via 14.66 1.2 li m3

    # Feed this phase back to the other gate
    if {$n == 1} { set column 2.2 } else { set column 3.0 }
    rect metal3 [expr {$column - 0.2}] 1.0 14.86 1.4
    via $column 1.2 m2 m3
    rect metal2 [expr {$column - 0.1}] 1.2 [expr {$column + 0.1}] 4.24
    via $column 4.24 m1 m2
    rect metal1 [expr {$column - 0.16}] 4.08 3.64 4.4
    via 3.48 4.24 li m1

    # Clock this phase's gate
    if {$n == 1} {
        via 2.52 2.0 li m1
        rect metal1 2.36 1.85 4.5 2.15
    } else {
        rect metal1 0.84 1.85 4.5 2.15
    }
    rect metal1 4.18 1.2 4.5 2.15
    via 4.34 1.2 li m1

    puts "clkgen: tying rings and plates of phase $n"
    # Run a VSS bus along the VGND rail
    rect metal1 0 -0.6 36.0 -0.1
    foreach x {12.65 25.0} {
        rect metal1 [expr {$x - 0.15}] -1.075 [expr {$x + 0.15}] -0.1
        pad mcon $x -0.96 0.17 0.17
    }
    rect metal1 12.5 -3.125 12.8 -2.325
    pad mcon 12.65 -2.44 0.17 0.17
    pad mcon 12.65 -3.01 0.17 0.17

    # Tie the bottom plates to VSS
    rect metal3 21.9 -12.2 23.1 -4.8
    rect metal3 34.9 -10.3 36.0 -9.7
    via 35.7 -10.0 m2 m3
    rect metal2 35.5 -10.0 35.9 -0.35
    via 35.7 -0.35 m1 m2
    set mirror 0
}

puts "clkgen: starting"
load clkgen -silent
draw_phase 1
draw_phase 2

puts "clkgen: wiring the clock input"
# Wire CK to the inverter and the phase 2 gate
via 0.675 0.6 li m1
via 2.045 0.6 li m1
rect metal1 0.515 0.44 2.205 0.76
via 1.0 0.6 m1 m2
rect metal2 0.9 0.6 1.1 3.44
via 1.0 3.44 m1 m2

# Wire L2D from the delay gate to PH2B's driver and the DAC gates
foreach x {16.1 21.4 22.07 23.28 27.15} {
    via $x 4.24 li m2
    rect metal2 [expr {$x - 0.1}] 3.29 [expr {$x + 0.1}] 4.24
}
rect metal2 16.0 3.29 27.25 3.59

# Wire Y to the DAC gates
foreach {x y} {24.17 4.24 26.23 4.24 29.88 4.265 31.07 4.3} { via $x $y li m3 }
rect metal3 23.97 4.04 31.27 4.5

# Wire L2N to the DN gates
via 22.585 4.24 li m1
via 28.97 4.265 li m1
via 31.89 4.3 li m1
rect metal1 22.425 4.69 32.05 4.99
foreach x {22.585 28.97 31.89} { rect metal1 [expr {$x - 0.16}] 4.08 [expr {$x + 0.16}] 4.99 }

# Bring up the DAC and strobe outputs
foreach {x y} {19.17 1.2 25.09 4.24 27.835 4.24 30.55 4.27 32.82 4.24} { via $x $y li m2 }

# Join both VGND rails at the right
rect metal2 35.5 -0.35 35.9 5.79

# Bring up the CLK input
via 1.57 1.17 li m2

puts "clkgen: labelling the ports"
rect metal1 0 2.48 0.6 2.96
port_label VDD metal1 0.3 2.72 1
port_label VSS metal1 0.3 -0.35 2
port_label CLK metal2 1.57 1.17 3
port_label Y metal3 27.68 4.27 4
port_label PH1 metal2 14.66 1.2 5
port_label PH1B metal2 17.68 1.2 6
port_label PH1E metal2 9.14 1.2 7
port_label PH1EB metal2 12.16 1.2 8
port_label PH2 metal2 14.66 4.24 9
port_label PH2B metal2 17.68 4.24 10
port_label PH2E metal2 9.14 4.24 11
port_label PH2EB metal2 12.16 4.24 12
port_label CMP metal2 19.17 1.2 13
port_label DP metal2 25.09 4.24 14
port_label DPB metal2 27.835 4.24 15
port_label DN metal2 30.55 4.27 16
port_label DNB metal2 32.82 4.24 17

puts "clkgen: checking"
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "clkgen: DRC $why at [lmap v $b {expr {$v * 0.005}}]"
    }
}
puts "clkgen: [drc list count total] Magic DRC errors"
puts "clkgen: area [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write clkgen.gds
puts "clkgen: wrote clkgen.gds"
quit -noprompt
