# Cropped extraction around one capacitor

# Read the window from the environment: cell, GDS, centre and half sides in um
set cell $env(CROP_CELL)
set x0 $env(CROP_X)
set y0 $env(CROP_Y)
set half $env(CROP_HALF)
set name $env(CROP_NAME)

# Load another tech file if CROP_TECH names one, such as the copy with the
# cap plane between metal3 and metal4 that shield.tcl writes
if {[info exists env(CROP_TECH)] && $env(CROP_TECH) ne ""} {
    tech load [file normalize $env(CROP_TECH)]
}

# Load the flat cell as the extraction does
drc off
gds read $env(CROP_GDS)
load $cell
select top cell
expand

# Erase all paint and labels outside the window
box values -1000um -1000um 1000um 1000um
set outer [box values]
foreach {xa ya xb yb} [list \
        -1000 -1000 1000 [expr {$y0 - $half}] \
        -1000 [expr {$y0 + $half}] 1000 1000 \
        -1000 [expr {$y0 - $half}] [expr {$x0 - $half}] [expr {$y0 + $half}] \
        [expr {$x0 + $half}] [expr {$y0 - $half}] 1000 [expr {$y0 + $half}]] {
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    erase *
    erase labels
}

# Erase the layers named in CROP_ERASE inside the window too
if {[info exists env(CROP_ERASE)] && $env(CROP_ERASE) ne ""} {
    box values [expr {$x0 - $half}]um [expr {$y0 - $half}]um [expr {$x0 + $half}]um [expr {$y0 + $half}]um
    foreach layer $env(CROP_ERASE) { erase $layer }
}

# Extract as the sign-off does
cellname rename $cell $name
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $name.spice
quit -noprompt
