# Flat extraction of one drawn cell for the merged netlist, run by `make layout` in build/merged
# with CELL, GDS and OUT in the environment. Labels inside kit cells are dropped, so that each net
# takes the name of the cell's own label. The settings are those of an LVS netlist with every
# parasitic capacitance kept (cthresh 0) and no resistance.
crashbackups stop
drc off
if {[catch {
    set cell $env(CELL)
    gds read $env(GDS)
    if {[cellname list exists $cell] eq 0} { error "the GDS has no cell $cell" }
    load $cell
    flatten -nolabels -dotoplabels ${cell}_flat
    load ${cell}_flat
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $env(OUT)
} problem]} {
    puts "extract failed: $problem"
    exit 1
}
quit -noprompt
