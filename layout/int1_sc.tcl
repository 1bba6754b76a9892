# int1_sc layout

# Draw a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# Draw a square centred on a point
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw one via with its landing pads
array set via_cut {1 0.26 2 0.28 3 0.32 4 1.18}
array set via_low {1 0.32 2 0.5 3 0.5 4 1.18}
array set via_high {1 0.32 2 0.5 3 0.5 4 1.6}
proc via {level x y} {
    global via_cut via_low via_high
    square m$level $x $y $via_low($level)
    square m[expr {$level + 1}] $x $y $via_high($level)
    square via$level $x $y $via_cut($level)
}

# Stack vias from one metal to another
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        via $m $x $y
    }
}

# Place a cell by its origin
proc place {cell name x y {orient ""}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient eq ""} {
        set inst [getcell $cell child 0 0]
    } else {
        set inst [getcell $cell $orient child 0 0]
    }
    select cell $inst
    identify $name
    select clear
}

# Label a port on metal
proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# Make the kit's devices
puts "int1_sc: generating devices"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11 l 11]
# Put the gate contact on top only, so that sources and drains leave downward,
# and metal on the guard rings' sides for the supply rails
set guard {botc 0 viagl 100 viagr 100}
set dev(NL) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 {*}$guard]
set dev(PL) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 {*}$guard]
set dev(NL2) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 {*}$guard]
set dev(PL4) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 {*}$guard]
set dev(N4) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 {*}$guard]
set dev(N42) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 {*}$guard]

# Gate pad height, source and drain offset, guard ring side offset
array set gate_y {NL 0.62 PL 1.14 NL2 1.12 PL4 2.14 N4 2.12 N42 0.33}
array set sd_dx {NL 0.22 PL 0.32 NL2 0.22 PL4 0.32 N4 0.22 N42 0.22}
array set ring_dx {NL 0.79 PL 0.89 NL2 0.79 PL4 0.89 N4 0.79 N42 0.79}

cellname create int1_sc
load int1_sc

# Array geometry
set pitch 15.0
set axis 67.5
set row_y {0 18.2 42.8 67.4 92.0 116.6 141.2 159.4}
set pattern {"" ABBABAAB ABBABAAB BAABABBA ABBABAAB BAABABBA BAABABBA ""}
set row_nets {{} {SUM OUT} {T B} {SUM OUT} {SUM OUT} {T B} {SUM OUT} {}}
# Channel tracks of the left half; the right half takes the mirror image with the sides exchanged
array set track {
    0,SUMP 7.5 0,SUMN 10.7
    1,OUTP 25.7 1,OUTN 28.9 1,TP 32.1 1,TN 35.3
    2,BP 50.3 2,BN 53.5 2,SUMP 56.7 2,SUMN 59.9
    3,OUTN 74.9 3,OUTP 78.1 3,SUMP 81.3 3,SUMN 84.5
    4,OUTP 99.5 4,OUTN 102.7 4,TP 105.9 4,TN 109.1
    5,BN 124.1 5,BP 127.3 5,SUMP 130.5 5,SUMN 133.7
    6,OUTN 148.7 6,OUTP 151.9
}
array set join_x {TP -10 BP -13 SUMP -16 OUTP -19 TN 145 BN 148 SUMN 151 OUTN 154}

# Each pair changes places on the axis, where one net bridges under the other.
# The bridging side alternates between the two channels of SUM and of OUT so
# that the extra metal4 of each crossing is paid once by each side.
array set bridge {0 SUMP 1 {OUTN TP} 2 {BN SUMN} 3 {OUTP SUMP} 4 {OUTN TN} 5 {BP SUMN} 6 OUTP}
set reach 3.4

# Exchange the sides of a net
array set mirror {}
foreach {p n} {VINP VINN TP TN BP BN SUMP SUMN OUTP OUTN RESP RESN RTP RTN RMP RMN RBP RBN VREFP VREFN} {
    set mirror($p) $n
    set mirror($n) $p
}
proc other {net} {
    global mirror
    if {[info exists mirror($net)]} { return $mirror($net) }
    return $net
}

# Find the track of a net at a point of a channel
proc track_y {ch net x} {
    global track axis
    if {$x > $axis} { set net [other $net] }
    return $track($ch,$net)
}

# Join two track halves across the axis, straight on the track layer or
# bridged on the layer next to it
proc cross {track_layer bridge_layer level y1 y2 track_half bridge_half reach} {
    global axis
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$reach == 0} {
        rect $track_layer [expr {$axis - $track_half}] [expr {$ya - $track_half}] \
            [expr {$axis + $track_half}] [expr {$yb + $track_half}]
        return
    }
    set x1 [expr {$axis - $reach}]
    set x2 [expr {$axis + $reach}]
    via $level $x1 $y1
    via $level $x2 $y2
    rect $bridge_layer $x1 [expr {$y1 - $bridge_half}] $axis [expr {$y1 + $bridge_half}]
    rect $bridge_layer [expr {$axis - $bridge_half}] [expr {$ya - $bridge_half}] \
        [expr {$axis + $bridge_half}] [expr {$yb + $bridge_half}]
    rect $bridge_layer $axis [expr {$y2 - $bridge_half}] $x2 [expr {$y2 + $bridge_half}]
}

# Place the unit array with its dummy ring
puts "int1_sc: placing the capacitor array"
array set count {}
for {set r 0} {$r < 8} {incr r} {
    set y [lindex $row_y $r]
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$c * $pitch}]
        set s [expr {$c < 5 ? 1 : -1}]
        set orient [expr {$s > 0 ? "" : "h"}]
        # Short each dummy's plates; the ring ties them to VSS below
        if {$r == 0 || $r == 7 || $c == 0 || $c == 9} {
            place $unit CDUM_${r}_$c $x $y $orient
            rect m4 [expr {$x - 5.0 * $s}] [expr {$y - 0.6}] [expr {$x + 6.41 * $s}] [expr {$y + 0.6}]
            continue
        }
        set side [expr {[string index [lindex $pattern $r] [expr {$c - 1}]] eq "A" ? "P" : "N"}]
        lassign [lindex $row_nets $r] top bot
        set kind [expr {$top eq "T" ? "CS" : "CI"}]
        incr count($kind$side)
        place $unit $kind$side$count($kind$side) $x $y $orient
        set top_net [expr {$top eq "T" ? "T$side" : "SUM$side"}]
        set bot_net [expr {$bot eq "B" ? "B$side" : "OUT$side"}]

        # Run the top plate down and the bottom plate up to their tracks.
        # The unit's top plate is centred 0.73 um left of its origin and its
        # bottom-plate contact strip 6.17 um right, mirrored on the right half.
        set xt [expr {$x - 0.73 * $s}]
        set yt [track_y [expr {$r - 1}] $top_net $xt]
        rect m4 [expr {$xt - 0.6}] [expr {$yt - 0.59}] [expr {$xt + 0.6}] [expr {$y - 5.0}]
        via 4 $xt $yt
        lappend tx([expr {$r - 1}],$top_net) $xt
        set xb [expr {$x + 6.17 * $s}]
        set yb [track_y $r $bot_net $xb]
        rect m4 [expr {$xb - 0.6}] [expr {$y + 5.0}] [expr {$xb + 0.6}] [expr {$yb + 0.59}]

        # Land the stubs beside the axis on the metal4 bridge where their net
        # bridges, because a via there would meet the other net's metal5
        if {$bot_net ni $bridge($r) || abs($xb - $axis) > $reach} {
            via 4 $xb $yb
        }
        lappend tx($r,$bot_net) $xb
    }
}

# T-network rows below the array, from its dummy row up. The letters give
# Ca (A), Cb (B), Cc (C) and dummies (D) of the left half from the ring
# inward, and the right half mirrors them with the sides exchanged.
# Keep Ca and Cb a unit apart. Their metal3 plates side by side would put
# about 0.3 fF straight across the T-network, 3% of Cr.
set tee_rows 7
set tee_pitch 18.2
set tee_bottom [expr {-($tee_rows + 1) * $tee_pitch}]
set tee_pattern {"" CACB CCCC CCCC CCCC CCCC CCCC DDDC}

# Spines and drops of the T-network's tracks, mirrored for the right half.
# RTP must pass nothing that reaches a summing node, because any coupling
# there lies straight across the 10 fF that the T-network stands for, so
# it drops between MNRSP and MPRSP and RBP between MRSP and MRMP.
set spine [dict create RMP 65.8 RTP 46.0 RBP 61.0 VCMIP -7.1]
foreach key [dict keys $spine] {
    dict set spine [string map {P N} $key] [expr {2 * $axis - [dict get $spine $key]}]
}
set via_below [expr {$tee_bottom - 6.9}]

# Tie the dummy ring together on metal4
set y0 [lindex $row_y 0]
set y7 [lindex $row_y 7]
foreach y [list $tee_bottom $y0 $y7] {
    rect m4 -6.0 [expr {$y - 0.6}] 141.0 [expr {$y + 0.6}]
}
foreach xd {-0.73 135.73} {
    rect m4 [expr {$xd - 0.6}] [expr {$tee_bottom - 0.6}] [expr {$xd + 0.6}] [expr {$y7 + 0.6}]
}

# Place the T-network. Its units face the other way from the array's, with
# the bottom-plate contacts outward, so that the RM spines beside the axis
# run over top plates of their own net.
puts "int1_sc: placing the T-network"
for {set k 0} {$k <= $tee_rows} {incr k} {
    set y [expr {$tee_bottom + $k * $tee_pitch}]
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$c * $pitch}]
        set left [expr {$c < 5}]
        set ring [expr {$c == 0 || $c == 9}]
        set s [expr {$left == $ring ? 1 : -1}]
        set orient [expr {$s > 0 ? "" : "h"}]
        set kind D
        if {$k > 0 && !$ring} {
            set kind [string index [lindex $tee_pattern $k] [expr {$left ? $c - 1 : 8 - $c}]]
        }
        if {$kind eq "D"} {
            place $unit TDUM_${k}_$c $x $y $orient
            rect m4 [expr {$x - 5.0 * $s}] [expr {$y - 0.6}] [expr {$x + 6.41 * $s}] [expr {$y + 0.6}]
            continue
        }
        set side [expr {$left ? "P" : "N"}]
        if {$kind eq "C"} {
            set name CC$side[incr count(CC$side)]
            set bot_net VCMI
        } else {
            set name C$kind$side
            set bot_net [expr {$kind eq "A" ? "RT$side" : "RB$side"}]
        }
        place $unit $name $x $y $orient

        # Run the top plate up to RM and the bottom plate down to its track
        set xt [expr {$x - 0.73 * $s}]
        set yt [expr {$y + 7.5}]
        rect m4 [expr {$xt - 0.6}] [expr {$y + 5.0}] [expr {$xt + 0.6}] [expr {$yt + 0.59}]
        via 4 $xt $yt
        lappend tee_stubs($k,RM$side) $xt
        set xb [expr {$x + 6.17 * $s}]
        set yb [expr {$bot_net eq "VCMI" ? $y - 7.5 : $y - 10.7}]
        rect m4 [expr {$xb - 0.6}] [expr {$yb - 0.59}] [expr {$xb + 0.6}] [expr {$y - 5.0}]
        via 4 $xb $yb
        lappend tee_stubs([expr {$k - 1}],[expr {$bot_net eq "VCMI" ? "VCMI$side" : $bot_net}]) $xb
    }
}

# Tie the dummies of the top T row to the ring
set y_high [expr {$tee_bottom + $tee_rows * $tee_pitch}]
rect m4 -6.0 [expr {$y_high - 0.6}] 50.0 [expr {$y_high + 0.6}]
rect m4 85.0 [expr {$y_high - 0.6}] 141.0 [expr {$y_high + 0.6}]

# Route the T-network on metal5, each track from its stubs to its spine or
# drop. VCMI takes the upper track of a channel, the other nets the lower.
puts "int1_sc: routing the T-network"
foreach key [array names tee_stubs] {
    lassign [split $key ,] ch track_key
    set y [expr {$tee_bottom + $ch * $tee_pitch + ([string match VCMI* $track_key] ? 10.7 : 7.5)}]
    lappend tee_tracks($track_key) $y
    set xs [concat [dict get $spine $track_key] $tee_stubs($key)]
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
}

# Cross the dummy row from each spine and drop to a via below it
dict for {track_key x} $spine {
    set y_high [tcl::mathfunc::max {*}$tee_tracks($track_key)]
    rect m5 [expr {$x - 0.8}] $via_below [expr {$x + 0.8}] [expr {$y_high + 0.8}]
    via 4 $x $via_below
}

# Draw the channel tracks on metal5 in two halves, out to the join line on the net's side
puts "int1_sc: routing the array"
foreach key [array names tx] {
    lassign [split $key ,] ch net
    set gap [expr {$net in $bridge($ch) ? $reach : 0}]
    set join_side [expr {[string index $net end] eq "P" ? -1 : 1}]
    foreach half {-1 1} {
        set xs [list [expr {$axis + $half * $gap}]]
        foreach x $tx($key) {
            if {($x - $axis) * $half >= $gap} { lappend xs $x }
        }
        if {$half == $join_side} { lappend xs $join_x($net) }
        set y [track_y $ch $net [expr {$axis + $half}]]
        set y_half($half) $y
        rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 0.8}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
    }
    cross m5 m4 4 $y_half(-1) $y_half(1) 0.8 0.3 $gap
    via 4 $join_x($net) $y_half($join_side)
    lappend join_y($net) $y_half($join_side)
}

# Switch rows
set ysw [expr {$tee_bottom - 18.0}]
set sd_track {TP 0 TN 0 RTP 0 RTN 0 RMP 0 RMN 0 BP 1 BN 1 RBP 1 RBN 1 VINP 2 VINN 2 RESP 2 RESN 2
    VCMI 3 VREFP 4 VREFN 5 VCM 6 SUMP 7 SUMN 8}
set gate_track {PH1 0 PH1B 1 DP 2 DPB 3 DN 4 DNB 5 PH1E 6 PH2 7 PH2B 8}
proc sd_y {net {x 0}} {
    global sd_track ysw axis
    if {$x > $axis} { set net [other $net] }
    return [expr {$ysw - 3.0 - 0.8 * [dict get $sd_track $net]}]
}
proc gate_y_of {net} {
    global gate_track ysw
    return [expr {$ysw + 3.0 + 0.8 * [dict get $gate_track $net]}]
}

# P-side row from the outer edge inward; the N side mirrors it
set switches {
    MNINP NL2 PH1 VINP TP
    MPINP PL4 PH1B VINP TP
    MNDPP NL2 DP VREFP TP
    MPDPP PL4 DPB VREFP TP
    MNDNP NL2 DN VREFN TP
    MPDNP PL4 DNB VREFN TP
    MNEP N4 PH1E VCMI BP
    MNSP N4 PH2 SUMP BP
    MNRSP NL PH1 RESP RTP
    MPRSP PL PH1B RESP RTP
    MNRCP NL PH2 VCM RTP
    MPRCP PL PH2B VCM RTP
    MREP N42 PH1E VCMI RBP
    MRSP N42 PH2 SUMN RBP
    MRMP N42 PH1E VCMI RMP
}

puts "int1_sc: placing the switches"
set i 0
foreach {name type gate left right} $switches {
    set xp [expr {$axis - 8.0 - 3.0 * (13 - $i)}]
    set d $sd_dx($type)
    foreach {side x l_net r_net} [list P $xp $left $right N [expr {2 * $axis - $xp}] [other $right] [other $left]] {
        set inst [string range $name 0 end-1]$side
        place $dev($type) $inst $x $ysw

        # Take source and drain down to their tracks
        foreach {xt net} [list [expr {$x - $d}] $l_net [expr {$x + $d}] $r_net] {
            set yt [sd_y $net $xt]
            rect m1 [expr {$xt - 0.115}] [expr {$yt - 0.16}] [expr {$xt + 0.115}] [expr {$ysw - 0.3}]
            via 1 $xt $yt
            lappend seg($net) $xt
        }

        # Take the gate up to its track
        set yg [gate_y_of $gate]
        rect m1 [expr {$x - 0.145}] [expr {$ysw + $gate_y($type)}] [expr {$x + 0.145}] [expr {$yg + 0.16}]
        via 1 $x $yg
        lappend seg($gate) $x

        # Tie the guard ring to its rail
        set yr [expr {[string index $type 0] eq "P" ? $ysw + 0.45 : $ysw - 0.45}]
        via 1 [expr {$x - $ring_dx($type)}] $yr
        via 1 [expr {$x + $ring_dx($type)}] $yr
    }
    incr i
}

# Take the T-network's spines and drops down to the switch tracks
dict for {track_key x} $spine {
    set net [expr {[string match VCMI* $track_key] ? "VCMI" : $track_key}]
    set yt [sd_y $net $x]
    rect m4 [expr {$x - 0.3}] [expr {$yt - 0.25}] [expr {$x + 0.3}] $via_below
    stack $x $yt 2 4
    lappend seg($net) $x
}

# Shield TP's join line from BP's where they pass the T-network, on VCMI.
# Side by side over that length they put 6 fF across Cs1.
foreach x [list -11.5 [expr {2 * $axis + 11.5}]] {
    set yt [sd_y VCMI $x]
    rect m4 [expr {$x - 0.2}] [expr {$yt - 0.25}] [expr {$x + 0.2}] 0.0
    stack $x $yt 2 4
    lappend seg(VCMI) $x
}

# Bring the array nets down to the switch tracks
foreach net {TP BP SUMP TN BN SUMN OUTP OUTN} {
    set x $join_x($net)
    set ys $join_y($net)
    if {$net in {OUTP OUTN}} {
        set ylo [tcl::mathfunc::min {*}$ys]
    } else {
        set ylo [sd_y $net $x]
        stack $x $ylo 2 4
        lappend seg($net) $x
    }
    rect m4 [expr {$x - 0.7}] [expr {$ylo - 0.7}] [expr {$x + 0.7}] [expr {[tcl::mathfunc::max {*}$ys] + 0.7}]
}

# Draw the switch tracks on metal2.
# SUMP and VREFP bridge on metal3 where their pairs change places on the axis.
puts "int1_sc: routing the switches"
foreach net [array names seg] {
    set xs $seg($net)
    if {[dict exists $gate_track $net]} {
        set y_left [gate_y_of $net]
        set y_right $y_left
    } else {
        set y_left [sd_y $net]
        set y_right [sd_y $net [expr {2 * $axis}]]
    }
    if {$y_left == $y_right} {
        set halves [list $y_left $xs]
    } else {
        set gap [expr {$net in {SUMP VREFP} ? 1.0 : 0}]
        set left [list [expr {$axis - $gap}]]
        set right [list [expr {$axis + $gap}]]
        foreach x $xs {
            if {$x < $axis} { lappend left $x } else { lappend right $x }
        }
        set halves [list $y_left $left $y_right $right]
        cross m2 m3 2 $y_left $y_right 0.16 0.15 $gap
    }
    foreach {y part} $halves {
        rect m2 [expr {[tcl::mathfunc::min {*}$part] - 0.25}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$part] + 0.25}] [expr {$y + 0.16}]
    }
}

# Supply rails through the guard rings
rect m2 18.0 [expr {$ysw - 0.61}] 117.0 [expr {$ysw - 0.29}]
rect m2 18.0 [expr {$ysw + 0.29}] 117.0 [expr {$ysw + 0.61}]

# Guard ring of substrate taps round the array
puts "int1_sc: drawing the array guard ring"
lassign [list -8.0 [expr {$tee_bottom - 7.5}] 143.0 167.3] gx1 gy1 gx2 gy2
foreach {layer half} {psubdiff 0.25 locali 0.165 psubdiffcont 0.085} {
    rect $layer [expr {$gx1 - $half}] [expr {$gy1 - $half}] [expr {$gx2 + $half}] [expr {$gy1 + $half}]
    rect $layer [expr {$gx1 - $half}] [expr {$gy2 - $half}] [expr {$gx2 + $half}] [expr {$gy2 + $half}]
    rect $layer [expr {$gx1 - $half}] [expr {$gy1 - $half}] [expr {$gx1 + $half}] [expr {$gy2 + $half}]
    rect $layer [expr {$gx2 - $half}] [expr {$gy1 - $half}] [expr {$gx2 + $half}] [expr {$gy2 + $half}]
}

# Tie the dummy ring and the guard ring to VSS
rect m4 [expr {$axis - 0.3}] [expr {$ysw - 0.7}] [expr {$axis + 0.3}] [expr {$tee_bottom + 0.6}]
stack $axis [expr {$ysw - 0.45}] 2 4
square m1 $axis $gy1 0.35
square viali $axis $gy1 0.17
stack $axis $gy1 1 4

# Label the ports
puts "int1_sc: labelling ports"
pin VSS metal2 18.3 [expr {$ysw - 0.45}]
pin VDD metal2 18.3 [expr {$ysw + 0.45}]
foreach net {VINP VINN RESP RESN VCMI VREFP VREFN VCM SUMP SUMN} {
    set x [expr {[tcl::mathfunc::min {*}$seg($net)] - 0.1}]
    pin $net metal2 $x [sd_y $net $x]
}
foreach net {PH1 PH1B PH1E PH2 PH2B DP DPB DN DNB} {
    pin $net metal2 [expr {[tcl::mathfunc::min {*}$seg($net)] - 0.1}] [gate_y_of $net]
}
pin OUTP metal4 $join_x(OUTP) 50.0
pin OUTN metal4 $join_x(OUTN) 50.0

# Name the inner nets that the model reads in the extracted netlist: Cs1's plates and the
# T-network's three nodes a side, each on its switch track
foreach net {TP TN BP BN RTP RTN RMP RMN RBP RBN} {
    set x [tcl::mathfunc::min {*}$seg($net)]
    set y [sd_y $net $x]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c metal2
}

puts "int1_sc: writing int1_sc.gds"
gds write int1_sc.gds
quit -noprompt
