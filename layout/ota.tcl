# Integrator OTA layout

puts "ota: placing devices"
load ota -force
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
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc tie {x y} {
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
}
proc m2 {y x1 x2} { rect metal2 [expr {min($x1,$x2)-0.16}] [expr {$y-0.13}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.13}] }
proc m3 {x y1 y2} { rect metal3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.13}] [expr {min($y1,$y2)-0.13}] [expr {$x+0.13}] [expr {max($y1,$y2)+0.13}] }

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
    set pitch [expr {$l+0.29}]
    set bot [expr {$ytop-0.475-$w}]
    set D($name,cx) $cx
    set D($name,dir) 1
    set D($name,nf) $nf
    set D($name,pitch) $pitch
    set D($name,pad) [expr {$bot - ([string match n* $type] ? 0.275 : 0.32)}]
    set D($name,half) [expr {max(0.145, $l/2.0-0.02)}]
    set D($name,bot) $bot
    return [expr {$cx+$hx}]
}
proc sx {name k} {
    global D
    return [expr {$D($name,cx) + $D($name,dir)*($k - $D($name,nf)/2.0)*$D($name,pitch)}]
}
proc fx {name f} {
    global D
    return [expr {$D($name,cx) + $D($name,dir)*($f - ($D($name,nf)-1)/2.0)*$D($name,pitch)}]
}
# Mirror image of x about the axis of the differential core
proc mx {x} {
    global x0
    return [expr {2*$x0 - $x}]
}
# Width of a kit MOSFET with its ring
proc span {type w l nf} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf topc 0 botc 1]
    return [expr {[lindex [cellname list property $c FIXED_BBOX] 2]/100.0}]
}
# Via every stripe of one parity onto the strap at y
proc strap {name parity y} {
    global D
    for {set k $parity} {$k <= $D($name,nf)} {incr k 2} { via1 [sx $name $k] $y }
}
# Gate bar over all fingers of the named devices, at their pad line
proc bar {first last {x1 {}} {x2 {}}} {
    global D
    set y $D($first,pad)
    set a [expr {min([fx $first 0],[fx $last [expr {$D($last,nf)-1}]]) - $D($first,half)}]
    set b [expr {max([fx $first 0],[fx $last [expr {$D($last,nf)-1}]]) + $D($last,half)}]
    if {$x1 ne {}} { set a [expr {min($a,$x1)}] }
    if {$x2 ne {}} { set b [expr {max($b,$x2)}] }
    rect metal1 $a [expr {$y-0.115}] $b [expr {$y+0.115}]
}
# Join the drain stripe of a diode to its gate bar
proc diode {name k} {
    global D
    set x [sx $name $k]
    rect metal1 [expr {$x-0.115}] [expr {$D($name,pad)-0.115}] [expr {$x+0.115}] [expr {$D($name,bot)+0.1}]
}

# Strap levels inside a row, from its top guard-ring line
proc lv {ytop k} { return [expr {$ytop-0.685-0.6*($k-1)}] }

# Rows: PMOS on VDD, input pair on TAIL, NMOS on VSS
set Y1 0.0
set Y2 -9.2
set Y3 -16.8

# Guard rings of unequal height may not overlap in part, so such neighbours
# keep a gap and each ring gets its own ties.
set gap 0.6
set chain_shift 7.0

# Pitch of the resistor row, whose units share their guard-ring sides
set rpitch 1.48
set rdx [expr {$rpitch/2.0}]
set x 0.0
foreach {n w l nf g} {MPC 2 2 1 0  MPB 6 0.5 2 1  MP3 6 0.5 1 0  MP4 6 0.5 2 0  MPCP 6 0.5 6 0  MPSP 6 0.5 6 0
                      MPT 6 0.5 16 0  MPSN 6 0.5 6 0  MPCN 6 0.5 6 0} {
    if {$g} { lappend r1sides $x; set x [expr {$x+$gap}] }
    lappend r1sides $x
    set x [dev X$n pfet_01v8 $w $l $nf $x $Y1]
}
lappend r1sides $x
set xwell $x
# The switch chains stand clear of the NMOS core, which is wider than the PMOS row
set x [expr {$x+$gap+$chain_shift}]
set xchain $x
# Start the chain two switches early, so that the B PMOS stand over their NMOS partners
set pwidth [span pfet_01v8 0.42 0.15 1]
set xbchain [expr {$xchain - 2*$pwidth}]
lappend r1sides $xbchain
set x $xbchain
foreach n {MSBBP MRBBP MSABP MRABP MRABN MSABN MRBBN MSBBN} {
    set x [dev X$n pfet_01v8 0.42 0.15 1 $x $Y1]
}
# Fill the gaps between well pieces of the PMOS row
rect nwell [lindex $r1sides 1] 0.265 [lindex $r1sides 2] -3.575
rect nwell $xwell 0.265 $xchain -1.995

# Mirror axis of the core, and the span left and right of it
set x0 $D(XMPT,cx)
set xl [lindex $r1sides 5]
set xr [mx $xl]

# Input pair in ABBA order, the right quarters with their stripes mirrored
set x [expr {$x0 - 7.02}]
foreach n {M1A M2A M2B M1B} {
    lappend r2sides $x
    set x [dev X$n pfet_01v8_lvt 5 0.5 3 $x $Y2]
}
lappend r2sides $x
set D(XM2B,dir) -1
set D(XM1B,dir) -1

# NMOS row: bias devices, then the core centred on the axis
set r3bias {MNC 0.42 4.5 1 0  MN2 1 2 1 1  MN1 2 2 1 1  MNB 2 2 1 0  MNR 4 2 1 1}
set r3core {MNCP 4 0.5 3 0  MNSP 4 2 7 0  MNSN 4 2 7 0  MNCN 4 0.5 3 0}
set core 0.0
foreach {n w l nf g} $r3core { set core [expr {$core + [span nfet_01v8 $w $l $nf]}] }
set x [expr {$x0 - $core/2.0}]
foreach {n w l nf g} [concat $r3bias {MNCP 4 0.5 3 0}] {
    if {$n ne "MNCP"} { set x [expr {$x - [span nfet_01v8 $w $l $nf]}] }
    set x [expr {$x - $g*$gap}]
}
foreach {n w l nf g} [concat $r3bias $r3core] {
    if {$g} { lappend r3sides $x; set x [expr {$x+$gap}] }
    lappend r3sides $x
    set x [dev X$n nfet_01v8 $w $l $nf $x $Y3]
}
lappend r3sides $x

# Switch chains nested about the VCM column, the A chain under the PMOS one
set swidth [span nfet_01v8 0.42 0.15 1]
set x [expr {$xchain - 2*$swidth}]
foreach n {MSBP MRBP MSAP MRAP MRAN MSAN MRBN MSBN} {
    set x [dev X$n nfet_01v8 0.42 0.15 1 $x $Y3]
}
set xs [expr {($D(XMRAP,cx) + $D(XMRAN,cx))/2}]

puts "ota: axis at $x0 um, switches about $xs um"
puts "ota: placing capacitors"
set capy -32.5
foreach {n w dx} {CCP 7 -14.29  CRP 5 -4.43  CRN 5 4.43  CCN 7 14.29} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set cx [expr {$xs + $dx}]
    set cy [expr {$capy - $w/2.0 - 0.2}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify X$n
    set side [expr {$dx < 0 ? 1 : -1}]
    if {$side < 0} { sideways }
    set C($n,top) [expr {$cx - $side*1.0}]
    set C($n,bot) [expr {$cx + $side*($w/2.0 + 0.6)}]
    set C($n,cy) $cy
}

puts "ota: wiring the PMOS row"
# VDD straps and well ties
set y [lv $Y1 1]
m2 $y 0 $xbchain
# Mirror the end of the VDD strap on the far side of the switch chain
m2 $y [expr {2*$xs - $xbchain}] [expr {2*$xs - $xbchain + 0.6}]
foreach n {MPC MPB MP3 MP4 MPSP MPT MPSN} { strap X$n 0 $y }
foreach s $r1sides { tie $s $y }

# Columns of the core, in mirrored pairs
# Output columns at the inner edge of the cascodes, under the PMOS cascodes
set c(OUTP) [expr {[sx XMNCP 3] + 0.06}]
set c(OUTN) [mx $c(OUTP)]
set c(FP) [expr {([sx XMNCP 3]+[sx XMNSP 1])/2}]
set c(FN) [mx $c(FP)]
set c(TAIL) $x0

# Bias columns stay left of the core
set c(VBPC) [sx XMN2 1]
set c(VBP) [sx XMN1 1]
set c(VBNC) [sx XMNC 0]
set c(VBN) [expr {$c(VBP) - 0.9}]
foreach {n k net} {MPC 2 VBPC  MPB 3 VBP  MP3 4 VBNC  MP4 5 VBN} {
    set y [lv $Y1 $k]
    strap X$n 1 $y
    m2 $y [sx X$n 1] $c($net)
    via2 $c($net) $y
}
bar XMPC XMPC {} [expr {[sx XMPC 1]+0.115}]
diode XMPC 1

# Tail, load and cascode drains
set y [lv $Y1 2]
strap XMPT 1 $y
m2 $y [sx XMPT 1] [sx XMPT 15]
via2 $c(TAIL) $y
set y [lv $Y1 6]
strap XMPCP 0 $y
strap XMPSP 1 $y
m2 $y [sx XMPCP 0] [sx XMPSP 5]
strap XMPSN 1 $y
strap XMPCN 0 $y
m2 $y [sx XMPSN 1] [sx XMPCN 6]
set y [lv $Y1 7]
strap XMPCP 1 $y
m2 $y [expr {min([sx XMPCP 1], $c(OUTP))}] [expr {max([sx XMPCP 5], $c(OUTP))}]
via2 $c(OUTP) $y
strap XMPCN 1 $y
m2 $y [expr {min([sx XMPCN 1], $c(OUTN))}] [expr {max([sx XMPCN 5], $c(OUTN))}]
via2 $c(OUTN) $y

# VBP gates and VBPC cascode gates, each line across the whole core
set yg $D(XMPB,pad)
bar XMPB XMP4
bar XMPSP XMPSN
bar XMPCP XMPCP
bar XMPCN XMPCN
m2 $yg [fx XMPB 0] [mx [fx XMPB 0]]
foreach n {MPB MP3 MP4 MPSP MPT MPSN} { via1 $D(X$n,cx) $yg }
# MPB's drain joins its gate bar in place, because the VBP column now stands left of the row
diode XMPB 1
set yc -7.9
foreach n {MPCP MPCN} {
    m1v $D(X$n,cx) $yg $yc
    via1 $D(X$n,cx) $yc
}
m2 $yc $c(VBPC) [expr {$xr - 0.3}]
via2 $c(VBPC) $yc

# Switch chain: joins, columns and phase gates
set y [lv $Y1 1]
foreach {a b} {MSABP MRABP  MRABN MSABN  MSBBP MRBBP  MRBBN MSBBN} {
    rect metal1 [sx X$a 1] [expr {$y-0.21}] [sx X$b 0] [expr {$y+0.21}]
}
rect metal1 [sx XMRABP 1] [expr {$y-0.21}] [sx XMRABN 0] [expr {$y+0.21}]
set c(SENSEP) [sx XMSABP 0]
set c(RAP) [expr {([sx XMSABP 1]+[sx XMRABP 0])/2}]
set c(VCM) [expr {([sx XMRABP 1]+[sx XMRABN 0])/2}]
set c(RAN) [expr {([sx XMRABN 1]+[sx XMSABN 0])/2}]
set c(SENSEN) [sx XMSABN 1]
foreach net {SENSEP RAP VCM RAN SENSEN} {
    via1 $c($net) $y
    via2 $c($net) $y
}
foreach {n yp} {MSABP -9.1  MRABP -8.5  MRABN -8.5  MSABN -9.1  MSBBP -9.1  MRBBP -8.5  MRBBN -8.5  MSBBN -9.1} {
    m1v $D(X$n,cx) $D(X$n,pad) $yp
    via1 $D(X$n,cx) $yp
}
# Run each phase line as far past the first gate as past the last
foreach {yp a b} {-8.5 XMRBBP XMRBBN  -9.1 XMSBBP XMSBBN} {
    set end [expr {$D($b,cx)+1.0}]
    m2 $yp [expr {2*$xs - $end}] $end
}

puts "ota: wiring the input pair"
# TAIL straps run out over the FP and FN columns, so that they screen both fold lines alike
set xtl [expr {min([lindex $r2sides 0], $c(FP) - 0.5)}]
set xtr [mx $xtl]
set y [lv $Y2 1]
m2 $y $xtl $xtr
foreach n {M1A M2A M2B M1B} { strap X$n 0 $y }
foreach s $r2sides { tie $s $y }
via2 $c(TAIL) $y

# FN and FP straps of equal length, each between two TAIL straps
foreach {n k} {M1A 4  M1B 4  M2A 2  M2B 2} { strap X$n 1 [lv $Y2 $k] }
m2 [lv $Y2 2] $c(FP) [sx XM1B 1]
m2 [lv $Y2 4] [sx XM1A 1] $c(FN)
via2 $c(FN) [lv $Y2 4]
via2 $c(FP) [lv $Y2 2]
foreach k {3 5} {
    set y [lv $Y2 $k]
    foreach n {M1A M2A M2B M1B} { strap X$n 0 $y }
    m2 $y $xtl $xtr
}

# Gate tracks: INP low on the left and high on the right, INN the other way
# round, so both see the NMOS row over half their length.
set yu -15.6
set yl -16.1
foreach {n yt} [list M1A $yl M2A $yu M2B $yl M1B $yu] {
    bar X$n X$n
    m1v $D(X$n,cx) $D(X$n,pad) $yt
    via1 $D(X$n,cx) $yt
}
set xa $D(XM1A,cx)
set xb $D(XM1B,cx)
m2 $yl $xa $x0
rect metal2 [expr {$x0-0.13}] $yl [expr {$x0+0.13}] $yu
m2 $yu $x0 $xb
m2 $yu $xa [expr {$x0-0.5}]
via2 [expr {$x0-0.5}] $yu
m3 [expr {$x0-0.5}] $yu $yl
rect metal3 [expr {$x0-0.5}] [expr {$yl-0.17}] [expr {$x0+0.5}] [expr {$yl+0.17}]
via2 [expr {$x0+0.5}] $yl
m2 $yl [expr {$x0+0.5}] $xb

puts "ota: wiring the NMOS row"
set y [lv $Y3 1]
m2 $y [expr {[sx XMNC 1]}] [lindex $r3sides end]
strap XMNC 1 $y
foreach n {MN2 MN1 MNB} { via1 [sx X$n 0] $y }
foreach s [lrange $r3sides 1 end] { tie $s $y }

# VBNC diode and its column
via1 $c(VBNC) $y
via2 $c(VBNC) $y
diode XMNC 0

# Bias and cascode drains up to their columns
set y [lv $Y3 2]
foreach {n k net} {MN2 1 VBPC  MN1 1 VBP} {
    via1 [sx X$n $k] $y
    via2 $c($net) $y
}
strap XMNCP 0 $y
m2 $y [sx XMNCP 0] $c(OUTP)
via2 $c(OUTP) $y
strap XMNCN 1 $y
m2 $y $c(OUTN) [sx XMNCN 3]
via2 $c(OUTN) $y

# Folding nodes, on one level
set y [lv $Y3 3]
strap XMNCP 1 $y
strap XMNSP 1 $y
m2 $y [sx XMNCP 1] [sx XMNSP 7]
via2 $c(FP) $y
# With an odd finger count the N sink takes its drains on the even stripes, as the mirror of the P sink
strap XMNSN 0 $y
strap XMNCN 0 $y
m2 $y [sx XMNSN 0] [sx XMNCN 2]
via2 $c(FN) $y

# Sink sources onto their degeneration straps, one level down
set ysr [lv $Y3 4]
strap XMNSP 0 $ysr
m2 $ysr [sx XMNSP 0] [expr {max([sx XMNSP 6], $x0 - $rdx)}]
strap XMNSN 1 $ysr
m2 $ysr [expr {min([sx XMNSN 1], $x0 + $rdx)}] [sx XMNSN 7]
via1 [sx XMNR 0] $ysr

# IB mirror gates and the two diodes
bar XMN1 XMNB [expr {$D(XMN2,cx)-0.13}] [expr {[sx XMNB 1]+0.115}]
diode XMNB 1
rect metal1 [expr {$D(XMN2,cx)-0.13}] $D(XMN1,pad) [expr {$D(XMN2,cx)+0.13}] $D(XMN2,pad)
bar XMN2 XMN2
bar XMNR XMNR {} [expr {[sx XMNR 1]+0.115}]
diode XMNR 1

# VBN from its column to MNR and on to the B chain
set yvbn [lv $Y3 5]
via2 $c(VBN) $yvbn
via1 [sx XMNR 1] [lv $Y3 2]
rect metal2 [expr {[sx XMNR 1]-0.13}] $yvbn [expr {[sx XMNR 1]+0.13}] [lv $Y3 2]

# Cascode and CMFB gates, each line across the whole core
set xnl [lindex $r3sides 8]
set xnr [mx $xnl]
set yvbnc -22.7
set ycmc -23.3
bar XMNC XMNC [expr {[sx XMNC 0]-0.115}]
m1v $D(XMNC,cx) $D(XMNC,pad) $yvbnc
via1 $D(XMNC,cx) $yvbnc
foreach n {MNCP MNCN} {
    bar X$n X$n
    m1v $D(X$n,cx) $D(X$n,pad) $yvbnc
    via1 $D(X$n,cx) $yvbnc
}
m2 $yvbnc $D(XMNC,cx) $xnr
bar XMNSP XMNSN
m1v $x0 $D(XMNSP,pad) $ycmc
via1 $x0 $ycmc

# Switch chains: CMC RBP VBN, SENSEP RAP VCM RAN SENSEN, VBN RBN CMC
set y [lv $Y3 1]
foreach {a b} {MSAP MRAP  MRAP MRAN  MRAN MSAN  MSBP MRBP  MRBN MSBN} {
    rect metal1 [sx X$a 1] [expr {$y-0.21}] [sx X$b 0] [expr {$y+0.21}]
}
foreach net {SENSEP RAP VCM RAN SENSEN} {
    via1 $c($net) $y
    via2 $c($net) $y
}
set c(CMC1) [sx XMSBP 0]
set c(RBP) [expr {([sx XMSBP 1]+[sx XMRBP 0])/2}]
set c(RBN) [expr {([sx XMRBN 1]+[sx XMSBN 0])/2}]
set c(CMC2) [sx XMSBN 1]
foreach net {CMC1 RBP RBN CMC2} {
    via1 $c($net) $y
    via2 $c($net) $y
}
foreach {n k} {XMRBP 1  XMRBN 0} {
    set xv [sx $n $k]
    via1 $xv $y
    rect metal2 [expr {$xv-0.13}] $yvbn [expr {$xv+0.13}] $y
}
# Drop the B chain PMOS onto the NMOS columns
set y1 [lv $Y1 1]
foreach x [list [sx XMSBBP 0] [expr {([sx XMSBBP 1]+[sx XMRBBP 0])/2}] \
               [expr {([sx XMRBBN 1]+[sx XMSBBN 0])/2}] [sx XMSBBN 1]] {
    via1 $x $y1
    via2 $x $y1
}
foreach {n k} {XMRBBP 1  XMRBBN 0} {
    set xv [sx $n $k]
    via1 $xv $y1
    via2 $xv $y1
    m3 $xv $y1 $y
    via2 $xv $y
}

# Run VBN past the B chain as far as it enters it, to cross both halves alike
m2 $yvbn $c(VBN) [expr {2*$xs - $c(CMC1) + 0.5}]
# Run CMC as far over the SENSEN feed as it runs over the SENSEP one
m2 $ycmc $xnl [expr {2*$xs - $C(CCP,top) + 0.5}]
via2 $c(CMC1) $ycmc
via2 $c(CMC2) $ycmc
foreach {n yp} {MSAP -24.5  MRAP -23.9  MRAN -23.9  MSAN -24.5  MSBP -24.5  MRBP -23.9  MRBN -23.9  MSBN -24.5} {
    m1v $D(X$n,cx) $D(X$n,pad) $yp
    via1 $D(X$n,cx) $yp
}
foreach {yp a b} {-23.9 XMRBP XMRBN  -24.5 XMSBP XMSBN} {
    m2 $yp [expr {$D($a,cx)-1.0}] [expr {$D($b,cx)+1.0}]
}

puts "ota: wiring the columns"
m3 $c(VBPC) [lv $Y1 2] [lv $Y3 2]
m3 $c(VBP) [lv $Y1 3] [lv $Y3 2]
m3 $c(VBNC) [lv $Y1 4] [lv $Y3 1]
m3 $c(VBN) [lv $Y1 5] $yvbn
m3 $c(TAIL) [lv $Y1 2] [lv $Y2 1]
m3 $c(OUTP) [lv $Y1 7] [lv $Y3 2]
m3 $c(OUTN) [lv $Y1 7] [lv $Y3 2]
m3 $c(FP) [lv $Y2 2] [lv $Y3 3]
m3 $c(FN) [lv $Y2 4] [lv $Y3 3]
m3 $c(VCM) [lv $Y1 1] [lv $Y3 1]

# Capacitor feeds in mirrored pairs: level, plate, and whether it is the top one
# Every column starts at the PMOS row, where the B nets also take their PMOS halves.
foreach {net level cap top} {SENSEP -25.4 CCP 1  SENSEN -25.4 CCN 1  CMC1 -26.2 CCP 0  CMC2 -26.2 CCN 0
                             RAP -27.0 CRP 1  RAN -27.0 CRN 1  RBP -27.8 CRP 0  RBN -27.8 CRN 0} {
    m3 $c($net) [lv $Y1 1] $level
    via2 $c($net) $level
    set xd [expr {$top ? $C($cap,top) : $C($cap,bot)}]
    m2 $level $xd $c($net)
    via2 $xd $level
    if {$top} {
        set yv [expr {$capy + 1.6}]
        m3 $xd $level $yv
        via3 $xd $yv
        rect metal4 [expr {$xd-0.2}] $C($cap,cy) [expr {$xd+0.2}] $yv
    } else {
        m3 $xd $level [expr {$capy - 0.1}]
    }
}

puts "ota: placing the degeneration resistors"
# One row of res_high_po units with shared guard rings: RSP and RSN either side
# of the axis, and the replica's seven units under the bias devices
set yr -33.1
set rlength 3.0
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $rlength]
proc rplace {name x} {
    global rcell yr
    box ${x}um ${yr}um ${x}um ${yr}um
    getcell $rcell child 0 0
    identify $name
}
set xrsp [expr {$x0 - $rdx}]
set xrsn [expr {$x0 + $rdx}]
rplace XRSP $xrsp
rplace XRSN $xrsn
set xrr1 [sx XMNR 0]
for {set k 1} {$k <= 7} {incr k} {
    set xrr($k) [expr {$xrr1 - ($k - 1)*$rpitch}]
    rplace XRR$k $xrr($k)
}
set rtop [expr {$yr + $rlength/2 + 1.0}]
set rbot [expr {$yr - $rlength/2 - 1.0}]
set rvss [expr {$yr - 4.9}]

# SRP and SRN down to the tops of RSP and RSN
foreach {x} [list $xrsp $xrsn] {
    via2 $x $ysr
    m3 $x $ysr $rtop
    via2 $x $rtop
    via1 $x $rtop
}

# SRR down to the head of RR1, then down and up the chain to VSS at the foot of RR7
via2 $xrr1 $ysr
m3 $xrr1 $ysr $rtop
via2 $xrr1 $rtop
via1 $xrr1 $rtop
for {set k 1} {$k < 7} {incr k} {
    set yj [expr {$k % 2 ? $rbot - 0.5 : $rtop + 0.5}]
    rect metal1 [expr {$xrr([expr {$k+1}])-0.125}] [expr {$yj-0.15}] [expr {$xrr($k)+0.125}] [expr {$yj+0.15}]
}

# VSS feet of RSP, RSN and RR7 with their rings, on a strap under the row
set ring_y [expr {$yr - $rlength/2 - 2.645}]
foreach x [list $xrsp $xrsn $xrr(7)] {
    m1v $x [expr {$rbot}] $rvss
    rect viali [expr {$x-0.085}] [expr {$ring_y-0.085}] [expr {$x+0.085}] [expr {$ring_y+0.085}]
    via1 $x $rvss
}
m2 $rvss $xrr(7) $xrsn
via2 $x0 $rvss
m3 $x0 [lv $Y3 1] $rvss
via2 $x0 [lv $Y3 1]

puts "ota: labelling ports"
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin VDD metal2 1.0 [lv $Y1 1]
pin VSS metal2 [expr {[lindex $r3sides 2]}] [lv $Y3 1]
pin INP metal2 $D(XM1A,cx) $yl
pin INN metal2 $D(XM2A,cx) $yu
pin OUTP metal3 $c(OUTP) -12.0
pin OUTN metal3 $c(OUTN) -12.0
pin SENSEP metal3 $c(SENSEP) -12.0
pin SENSEN metal3 $c(SENSEN) -12.0
pin VCM metal3 $c(VCM) -12.0
pin IB metal1 [expr {$D(XMN2,cx)}] $D(XMN1,pad)
pin PH1 metal2 [expr {$D(XMSBN,cx)+0.8}] -24.5
pin PH1B metal2 [expr {$D(XMSABN,cx)+0.8}] -9.1
pin PH2 metal2 [expr {$D(XMRBN,cx)+0.8}] -23.9
pin PH2B metal2 [expr {$D(XMRABN,cx)+0.8}] -8.5
# Label the CMFB gate and the cascode bias, which the benches reach
box ${x0}um ${ycmc}um ${x0}um ${ycmc}um
label CMC c metal2
box $c(VBN)um ${yvbn}um $c(VBN)um ${yvbn}um
label VBN c metal2

puts "ota: checking and writing"
select top cell
drc check
drc catchup
puts "ota: Magic DRC errors [drc list count total]"
gds write ota.gds
quit -noprompt
