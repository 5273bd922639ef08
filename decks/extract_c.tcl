# ---------------------------------------------------------------------------
# extract_c.tcl : C-only flat extraction of a kit layout in Magic
# ---------------------------------------------------------------------------

crashbackups stop
if {[catch {
    drc off
    locking disable
    @search@
    load @layout@
    select top cell
    expand

    # flat copy; subcell ports become plain labels
    flatten -noports @flat@
    load @flat@

    # ports of the schematic, made again on the top cell's labels
    set index 1
    foreach port {@ports@} {
        findlabel $port
        select area label
        port make $index
        incr index
    }
    select top cell

    # junction areas and coupling capacitance, no resistance
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o @netlist@
} problem]} {
    puts "EXTRACTION FAILED: $problem"
} else {
    puts "EXTRACTION FINISHED"
}
quit -noprompt
