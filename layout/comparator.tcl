# Double-tail comparator layout

puts "comparator: placing devices"
load comparator -force
snap internal

# Paint helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
proc mcon {x y} {
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
proc m2 {y x1 x2} { rect metal2 [expr {min($x1,$x2)-0.16}] [expr {$y-0.13}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.13}] }
proc m3 {x y1 y2} { rect metal3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.115}] [expr {min($y1,$y2)}] [expr {$x+0.115}] [expr {max($y1,$y2)}] }

# Place a kit MOSFET by its left guard-ring line and top guard-ring line
proc dev {name type w l nf xl ytop} {
    global D
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf topc 0 botc 1]
    set fb [cellname list property $c FIXED_BBOX]
    set hx [expr {[lindex $fb 2]/200.0}]
    set hy [expr {[lindex $fb 3]/200.0}]
    set cx [expr {$xl+$hx}]
    set cy [expr {$ytop-$hy}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $c child 0 0
    identify $name
    set D($name,cx) $cx
    set D($name,pitch) [expr {$l+0.29}]
    set D($name,top) [expr {$ytop-0.475}]
    set D($name,pad) [expr {$ytop-0.475-$w - ([string match n* $type] ? 0.275 : 0.32)}]
    return [expr {$cx+$hx}]
}
proc sx {name k} {
    global D
    return [expr {$D($name,cx) + ($k - 0.5)*$D($name,pitch)}]
}
# Run a stripe up to a strap level and via it there
proc up {name k y} {
    global D
    set x [sx $name $k]
    m1v $x $D($name,top) $y
    via1 $x $y
}
# Run a gate pad down to a strap level and via it there
proc down {name y} {
    global D
    m1v $D($name,cx) $D($name,pad) $y
    via1 $D($name,cx) $y
}
# Tie a guard ring to the strap at y through its top side
proc tie {x ytop y} {
    rect viali [expr {$x-0.085}] [expr {$ytop-0.085}] [expr {$x+0.085}] [expr {$ytop+0.085}]
    rect metal1 [expr {$x-0.115}] [expr {$ytop-0.145}] [expr {$x+0.115}] $y
    via1 $x $y
}

# Rows: latch and pre-charge PMOS on VDD, input and latch NMOS on VSS, gates below
set Yp 16.5
set Yn 9.06
set Ys -1.2
set gap 0.6

# NMOS row, mirrored about the tail; guard rings of unequal height keep a gap
set x 0.0
foreach {n w l} {M13 1 0.15  M3 0.84 0.15  M1 2 0.5  M7 0.42 4  M2 2 0.5  M4 0.84 0.15  M14 1 0.15} {
    lappend nsides $x
    set x [expr {[dev X$n nfet_01v8 $w $l 1 $x $Yn] + $gap}]
    lappend nsides [expr {$x - $gap}]
}
set wn [expr {$x - $gap}]

# PMOS row, centred over the NMOS row
set wp [expr {5*1.58 + 2*$gap}]
set x [expr {($wn - $wp)/2}]
set xp $x
foreach {n w g} {M10 0.42 1  M5 0.84 0  M12 0.84 0  M6 0.84 1  M11 0.42 0} {
    set x [expr {[dev X$n pfet_01v8 $w 0.15 1 $x $Yp] + $g*$gap}]
}
# Fill the well gaps between rings of unequal height
rect nwell [expr {$xp+1.58}] [expr {$Yp+0.265}] [expr {$xp+1.58+$gap}] [expr {$Yp-1.73-0.265}]
rect nwell [expr {$xp+4*1.58+$gap}] [expr {$Yp+0.265}] [expr {$xp+4*1.58+2*$gap}] [expr {$Yp-1.73-0.265}]

# Standard cells mirrored about the axis, the right half flipped
set xm $D(XM7,cx)
set x [expr {$xm - 5.06}]
foreach {n cell flip} {TAP1 tapvpwrvgnd_1 0  CLKB inv_1 1  TAP2 tapvpwrvgnd_1 0  GATEP nand2_1 0  SET nand2_1 0
                       RST nand2_1 1  GATEN nand2_1 1  TAP3 tapvpwrvgnd_1 0  CLKD buf_1 0  TAP4 tapvpwrvgnd_1 0} {
    set width [expr {$cell eq "tapvpwrvgnd_1" ? 0.46 : 1.38}]
    set S($n) [list $x $width $flip]
    if {$flip} {
        box [expr {$x+$width}]um ${Ys}um [expr {$x+$width}]um ${Ys}um
        getcell sky130_fd_sc_hd__$cell h child 0 0
    } else {
        box ${x}um ${Ys}um ${x}um ${Ys}um
        getcell sky130_fd_sc_hd__$cell child 0 0
    }
    identify x[string tolower $n]
    set x [expr {$x + $width}]
}
# Find a pin from its offset in the unflipped cell
proc at {n dx} {
    global S
    lassign $S($n) x width flip
    return [expr {$flip ? $x + $width - $dx : $x + $dx}]
}
proc mirror {x} {
    global xm
    return [expr {2*$xm - $x}]
}

puts "comparator: wiring the PMOS row"
set pA [expr {$Yp+0.8}]
set pB [expr {$Yp+1.4}]
set pC [expr {$Yp+2.0}]
up XM5 1 $pA
up XM12 0 $pA
up XM6 0 $pA
m2 $pA [sx XM5 1] [sx XM6 0]
up XM10 1 $pB
up XM12 1 $pB
up XM11 0 $pB
foreach s [list $xp [expr {$xp+1.58+$gap}] [expr {$xp+$wp-1.58-$gap}] [expr {$xp+$wp}]] { tie $s $Yp $pB }
# Keep the supply columns outside both rows on both sides, clear of the signal columns
set col(VDD) [expr {$wn + 1.6}]
set col(VDDL) -1.6
set col(VSS) -0.8
set col(VSSR) [expr {$wn + 0.8}]
m2 $pB $col(VDDL) $col(VDD)
via2 $col(VDD) $pB
via2 $col(VDDL) $pB
# Keep the columns mirrored about the axis and the delayed strobe outside the
# latch, so that the strobe edges couple equally into both halves.
set col(DI1) [sx XM10 0]
set col(DI2) [sx XM11 1]
set col(OUTP) [expr {([lindex $nsides 5] + [lindex $nsides 6])/2}]
set col(OUTN) [mirror $col(OUTP)]
set col(CMPBL) [expr {$xm - 1.6}]
set col(CMPBR) [expr {$xm + 1.6}]
set col(CMPDL) [expr {$col(DI1) - 1.2}]
set col(CMPDR) [expr {$col(DI2) + 1.2}]
up XM10 0 $pC
via2 $col(DI1) $pC
up XM11 1 $pC
via2 $col(DI2) $pC
up XM5 0 $pC
m2 $pC [sx XM5 0] $col(OUTP)
via2 $col(OUTP) $pC
up XM6 1 $pC
m2 $pC [sx XM6 1] $col(OUTN)
via2 $col(OUTN) $pC

# Cross two straps on the axis, the first bridging in metal3 over the second
proc cross {y1 y2 x1 x2 x3 x4} {
    global xm
    set d 0.5
    m2 $y1 $x1 [expr {$xm-$d}]
    via2 [expr {$xm-$d}] $y1
    m3 [expr {$xm-$d}] $y1 $y2
    rect metal3 [expr {$xm-$d-0.17}] [expr {$y2-0.17}] [expr {$xm+$d+0.17}] [expr {$y2+0.17}]
    via2 [expr {$xm+$d}] $y2
    m2 $y2 [expr {$xm+$d}] $x2
    m2 $y2 $x3 $xm
    rect metal2 [expr {$xm-0.13}] [expr {min($y1,$y2)}] [expr {$xm+0.13}] [expr {max($y1,$y2)}]
    m2 $y1 $xm $x4
}

# Latch gates cross-coupled. The straps swap levels on the axis, so that
# neither latch output lies nearer the PMOS row than the other.
set p1 [expr {$Yn+4.9}]
set p2 [expr {$Yn+4.3}]
set p3 [expr {$Yn+3.7}]
set p4 [expr {$Yn+3.1}]
down XM5 $p1
down XM6 $p1
cross $p1 $p2 $D(XM5,cx) $col(OUTN) $col(OUTP) $D(XM6,cx)
via2 $col(OUTN) $p2
via2 $col(OUTP) $p2
down XM10 $p3
down XM11 $p3
m2 $p3 $col(CMPDL) $D(XM10,cx)
m2 $p3 $D(XM11,cx) $col(CMPDR)
via2 $col(CMPDL) $p3
via2 $col(CMPDR) $p3
down XM12 $p4
m2 $p4 $col(CMPBL) $col(CMPBR)
via2 $col(CMPBL) $p4
via2 $col(CMPBR) $p4

puts "comparator: wiring the NMOS row"
set n1 [expr {$Yn+0.7}]
set n2 [expr {$Yn+1.3}]
set n3 [expr {$Yn+1.9}]
set n4 [expr {$Yn+2.5}]
foreach {n k} {M13 0  M3 1  M7 1  M4 0  M14 1} { up X$n $k $n1 }
foreach s $nsides { tie $s $Yn $n1 }
m2 $n1 $col(VSS) $col(VSSR)
via2 $col(VSS) $n1
via2 $col(VSSR) $n1
foreach {n k} {M1 1  M7 0  M2 0} { up X$n $k $n2 }
m2 $n2 [sx XM1 1] [sx XM2 0]
up XM13 1 $n3
up XM3 0 $n3
m2 $n3 [sx XM13 1] $col(OUTP)
via2 $col(OUTP) $n3
up XM4 1 $n3
up XM14 0 $n3
m2 $n3 $col(OUTN) [sx XM14 0]
via2 $col(OUTN) $n3
up XM1 0 $n4
m2 $n4 [sx XM1 0] $col(DI1)
via2 $col(DI1) $n4
up XM2 1 $n4
m2 $n4 $col(DI2) [sx XM2 1]
via2 $col(DI2) $n4

# Gates of the NMOS row. Two VSS shields keep the latch outputs away from the
# integrating nodes and from the strobe: 0.2 fF more on one integrating node
# shifts the decision by about 0.5 mV.
set c1 [expr {$Yn-3.86}]
set c2 [expr {$Yn-4.46}]
set c3 [expr {$Yn-5.06}]
set c4 [expr {$Yn-5.66}]
set c5 [expr {$Yn-6.26}]
set c6 [expr {$Yn-6.86}]
down XM13 $c1
m2 $c1 $D(XM13,cx) $col(DI1)
via2 $col(DI1) $c1
down XM14 $c1
m2 $c1 $col(DI2) $D(XM14,cx)
via2 $col(DI2) $c1
foreach y [list $c2 $c5] {
    m2 $y $col(VSS) $col(VSSR)
    via2 $col(VSS) $y
    via2 $col(VSSR) $y
}
down XM3 $c3
down XM4 $c3
cross $c3 $c4 $D(XM3,cx) $col(OUTN) $col(OUTP) $D(XM4,cx)
via2 $col(OUTN) $c4
via2 $col(OUTP) $c4
down XM7 $c6
m2 $c6 $col(CMPDL) $col(CMPDR)
foreach net {CMPDL CMPDR} { via2 $col($net) $c6 }
foreach n {M1 M2} { m1v $D(X$n,cx) $D(X$n,pad) [expr {$D(X$n,pad)-0.5}] }

puts "comparator: wiring the standard cells"
# Pins: cell, offset in the unflipped cell, pin height, strap level
set sCMP [expr {$Ys+0.55}]
set sSR [expr {$Ys+1.19}]
set sYB [expr {$Ys+1.6}]
set sY [expr {$Ys+2.05}]
set sCMPD [expr {$Ys+2.04}]
foreach {n dx py y} {CLKB 0.445 1.19 0.55  GATEP 0.225 1.19 0.55  GATEN 0.225 1.19 0.55  CLKD 0.23 1.19 0.55
                     GATEP 0.685 1.19 1.19  SET 1.145 1.19 1.19  RST 1.145 1.19 1.19  GATEN 0.685 1.19 1.19
                     SET 0.225 1.19 1.6  RST 0.225 1.19 1.6
                     SET 0.685 1.19 2.05  RST 0.685 1.19 2.05
                     GATEP 1.145 1.19 2.05  GATEN 1.145 1.19 2.05
                     CLKB 0.905 1.19 1.19  CLKD 1.14 2.04 2.04} {
    set x [at $n $dx]
    mcon $x [expr {$Ys+$py}]
    m1v $x [expr {$Ys+$py}] [expr {$Ys+$y}]
    via1 $x [expr {$Ys+$y}]
}

# Join the strobe, the gating outputs and the latch outputs
set xcmp [at CLKB 0.445]
m2 $sCMP $xcmp [mirror $xcmp]
m2 $sSR [at GATEP 0.685] [at SET 1.145]
m2 $sSR [at RST 1.145] [at GATEN 0.685]
cross $sY $sYB [at SET 0.685] [at RST 0.225] [at SET 0.225] [at RST 0.685]
# Run YB 0.3 um past its pin towards OUTP. The metal3 bridge gives Y about
# 0.08 fF more wiring than YB, and this stub brings the totals together.
m2 $sYB [at SET 0.225] [expr {[at SET 0.225] - 0.3}]
foreach {net n} {OUTP GATEP  OUTN GATEN} {
    m2 $sY $col($net) [at $n 1.145]
    via2 $col($net) $sY
}

# Take the inverted strobe over the supply rail to both of its columns
set xinv [at CLKB 0.905]
set sCMPB [expr {$Ys+2.72}]
via2 $xinv $sSR
m3 $xinv $sSR $sCMPB
via2 $xinv $sCMPB
m2 $sCMPB $xinv [mirror $xinv]
foreach net {CMPBL CMPBR} { via2 $col($net) $sCMPB }

# Take the delayed strobe to its right column, with a mirrored stub on the left
set xbuf [at CLKD 1.14]
m2 $sCMPD $xbuf $col(CMPDR)
m2 $sCMPD [mirror $xbuf] $col(CMPDL)
foreach net {CMPDL CMPDR} { via2 $col($net) $sCMPD }
# Rails to the supply columns
rect metal1 [expr {$col(VDDL)-0.2}] [expr {$Ys+2.48}] [expr {$col(VDD)+0.2}] [expr {$Ys+2.96}]
rect metal1 [expr {$col(VDDL)-0.2}] [expr {$Ys-0.24}] [expr {$col(VDD)+0.2}] [expr {$Ys+0.24}]
foreach net {VDD VDDL} {
    via1 $col($net) [expr {$Ys+2.72}]
    via2 $col($net) [expr {$Ys+2.72}]
}
foreach net {VSS VSSR} {
    via1 $col($net) $Ys
    via2 $col($net) $Ys
}

puts "comparator: wiring the columns"
foreach net {VDD VDDL} { m3 $col($net) $pB [expr {$Ys+2.72}] }
foreach net {VSS VSSR} { m3 $col($net) $n1 $Ys }
m3 $col(DI1) $pC $c1
m3 $col(DI2) $pC $c1
m3 $col(OUTP) $pC $sY
m3 $col(OUTN) $pC $sY
m3 $col(CMPDL) $p3 $sCMPD
m3 $col(CMPDR) $p3 $sCMPD
m3 $col(CMPBL) $p4 $sCMPB
m3 $col(CMPBR) $p4 $sCMPB
foreach net {VDD VSS DI1 DI2 OUTP OUTN CMPDL CMPDR CMPBL CMPBR} { puts [format "comparator: column %s at %.3f um" $net $col($net)] }

puts "comparator: labelling ports"
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin VDD metal2 [expr {$xp+0.5}] $pB
pin VSS metal2 [expr {[lindex $nsides 0]+0.2}] $n1
pin INP metal1 $D(XM1,cx) [expr {$D(XM1,pad)-0.3}]
pin INN metal1 $D(XM2,cx) [expr {$D(XM2,pad)-0.3}]
pin CMP metal2 $xm $sCMP
pin Y metal2 [at SET 0.685] $sY
pin YB metal2 [at SET 0.225] $sYB

puts "comparator: checking and writing"
select top cell
drc check
drc catchup
puts "comparator: Magic DRC errors [drc list count total]"
gds write comparator.gds
quit -noprompt
