# MIM units extracted with the cap plane between metal3 and metal4

# Copy the kit's tech file with cap1 moved between metal3 and metal4 in the
# extraction's plane order, and cap2 between metal4 and metal5
set order {metal3 6 cap1 7 metal4 8 cap2 9 metal5 10 metali 11 block 12 comment 13}
set in [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set out [open sky130A.tech w]
while {[gets $in line] >= 0} {
    if {[regexp {^ planeorder (\w+)\s+\d+} $line -> plane] && [dict exists $order $plane]} {
        set line " planeorder $plane [dict get $order $plane]"
    }
    puts $out $line
}
close $in
close $out
tech load [file normalize sky130A.tech]
puts "shield: plane order [tech planes]"

# Extract every unit with the sign-off's steps
drc off
set in [open ../gds/cells.txt]
set cells [split [string trim [read $in]] \n]
close $in
foreach cell $cells {
    puts "shield: extracting $cell"
    gds read ../gds/$cell.gds
    load $cell
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
}
quit -noprompt
