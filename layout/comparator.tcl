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

# Standard cells, the gating NANDs' inputs centred about the axis of the pair
set xm $D(XM7,cx)
set xs [expr {$xm - (4.365+8.505)/2}]
set x $xs
foreach {n cell} {TAP1 tapvpwrvgnd_1  CLKB inv_1  CLKD buf_1  GATEP nand2_1  SET nand2_1
                  RST nand2_1  GATEN nand2_1  TAP2 tapvpwrvgnd_1} {
    box ${x}um ${Ys}um ${x}um ${Ys}um
    getcell sky130_fd_sc_hd__$cell child 0 0
    identify x[string tolower $n]
    set x [expr {$x + ($cell eq "tapvpwrvgnd_1" ? 0.46 : 1.38)}]
}
set xe $x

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
set col(OUTP) [expr {$xs + 4.365}]
set col(OUTN) [expr {$xs + 8.505}]
set col(CMPB) $xm
set col(CMPDL) [expr {$col(DI1) - 1.2}]
set col(CMPDR) [expr {$col(DI2) + 1.2}]
set col(CMPD) [expr {$xs + 2.98}]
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

# Latch gates cross-coupled, strobe gates below
set p1 [expr {$Yn+4.9}]
set p2 [expr {$Yn+4.3}]
set p3 [expr {$Yn+3.7}]
set p4 [expr {$Yn+3.1}]
down XM5 $p1
m2 $p1 $D(XM5,cx) $col(OUTN)
via2 $col(OUTN) $p1
down XM6 $p2
m2 $p2 $D(XM6,cx) $col(OUTP)
via2 $col(OUTP) $p2
down XM10 $p3
down XM11 $p3
m2 $p3 $col(CMPDL) $D(XM10,cx)
m2 $p3 $D(XM11,cx) $col(CMPDR)
via2 $col(CMPDL) $p3
via2 $col(CMPDR) $p3
down XM12 $p4
via2 $col(CMPB) $p4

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
m2 $c3 $D(XM3,cx) $col(OUTN)
via2 $col(OUTN) $c3
down XM4 $c4
m2 $c4 $col(OUTP) $D(XM4,cx)
via2 $col(OUTP) $c4
down XM7 $c6
m2 $c6 $col(CMPDL) $col(CMPDR)
foreach net {CMPD CMPDL CMPDR} { via2 $col($net) $c6 }
foreach n {M1 M2} { m1v $D(X$n,cx) $D(X$n,pad) [expr {$D(X$n,pad)-0.5}] }

puts "comparator: wiring the standard cells"
# Pins: offset from the row start, pin height, strap level
set sCMP [expr {$Ys+0.55}]
set sSR [expr {$Ys+1.19}]
set sYB [expr {$Ys+1.6}]
set sY [expr {$Ys+2.0}]
foreach {dx py y} {0.905 1.19 0.55  2.07 1.19 0.55  3.445 1.19 0.55  7.585 1.19 0.55
                   3.905 1.19 1.19  5.745 1.19 1.19  7.125 1.19 1.19  8.045 1.19 1.19
                   4.825 1.19 1.6   6.665 1.19 1.6
                   5.285 1.19 2.0   6.205 1.19 2.0
                   1.365 1.19 2.0   2.98 2.04 2.04  4.365 1.19 2.0  8.505 1.19 2.0} {
    set x [expr {$xs+$dx}]
    mcon $x [expr {$Ys+$py}]
    m1v $x [expr {$Ys+$py}] [expr {$Ys+$y}]
    via1 $x [expr {$Ys+$y}]
}
m2 $sCMP [expr {$xs+0.905}] [expr {$xs+7.585}]
m2 $sSR [expr {$xs+3.905}] [expr {$xs+5.745}]
m2 $sSR [expr {$xs+7.125}] [expr {$xs+8.045}]
m2 $sYB [expr {$xs+4.825}] [expr {$xs+6.665}]
m2 $sY [expr {$xs+5.285}] [expr {$xs+6.205}]
foreach net {OUTP OUTN} { via2 $col($net) $sY }
via2 $col(CMPD) [expr {$Ys+2.04}]
# Take the inverted strobe over the supply rail to the axis
set xinv [expr {$xs + 1.365}]
set sCMPB [expr {$Ys+2.72}]
via2 $xinv $sY
m3 $xinv $sY $sCMPB
via2 $xinv $sCMPB
m2 $sCMPB $xinv [expr {2*$xm - $xinv}]
via2 $col(CMPB) $sCMPB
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
m3 $col(CMPD) $c6 [expr {$Ys+2.04}]
m3 $col(CMPDL) $p3 $c6
m3 $col(CMPDR) $p3 $c6
m3 $col(CMPB) $p4 $sCMPB
foreach net {VDD VSS DI1 DI2 OUTP OUTN CMPD CMPDL CMPDR CMPB} { puts [format "comparator: column %s at %.3f um" $net $col($net)] }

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
pin CMP metal2 [expr {$xs+1.5}] $sCMP
pin Y metal2 [expr {$xs+5.75}] $sY
pin YB metal2 [expr {$xs+5.75}] $sYB

puts "comparator: checking and writing"
select top cell
drc check
drc catchup
puts "comparator: Magic DRC errors [drc list count total]"
gds write comparator.gds
quit -noprompt
