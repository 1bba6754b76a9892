# MIM unit test cells

# Plate sides in um, and the contact covers drawn on the 11 um unit
set sizes {{2.08 2.08} {4 4} {6 6} {8 8} {11 11} {15 15} {20 20} {25 25} {30 30} {5 20} {20 5}}
set covers {100 60 30}

# Label a port on a small square inside the generator's own metal, so that
# the label has paint of its cell to sit on
proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}

# Draw one cell with the kit's generator, named by its sides and contact cover
proc unit {w l cover} {
    set cell [format "mim_%s_%s_%d" [string map {. p} $w] [string map {. p} $l] $cover]
    puts "units: drawing $cell"
    set device [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov $cover]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $device child 0 0
    # The generator centres the plate 0.73 um left of the origin and the
    # bottom-plate contact strip 0.67 um outside the plate's right edge
    pin TOP m4 -0.73 0
    pin BOT m4 [expr {$w / 2.0 + 0.67}] 0
    select top cell
    gds write $cell.gds

    # Write the matching schematic for LVS
    set out [open $cell.spice w]
    puts $out "* $cell, written by units.tcl"
    puts $out ".subckt $cell TOP BOT"
    puts $out "X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=$w L=$l MF=1 m=1"
    puts $out ".ends"
    close $out
    return $cell
}

# Draw every size at full cover, then the 11 um unit at the other covers
set cells {}
foreach size $sizes {
    lappend cells [unit {*}$size 100]
}
foreach cover $covers {
    if {$cover != 100} { lappend cells [unit 11 11 $cover] }
}

# List the cells for the extraction
set out [open cells.txt w]
puts $out [join $cells \n]
close $out
puts "units: wrote [llength $cells] cells"
quit -noprompt
