# -----------------------------------------------------------------------------
# check.tcl       DRC and extraction of the drawn DCO cells
# -----------------------------------------------------------------------------

# Run in build/layout after dco_core.tcl, with the cells in LAYOUT_CELLS. Each
# cell gets CELL.drc (error count and reasons), CELL.lvs.spice for netgen,
# CELL.pex.spice with every extracted capacitance at the typical style, and
# CELL.merged.spice with parallel devices merged.

drc style drc(full)
extract style ngspice()

foreach cell $::env(LAYOUT_CELLS) {
    # A cell that was not drawn leaves no reports, which report.py refuses.
    if {![file exists $cell.mag]} {
        puts stderr "$cell.mag not found"
        continue
    }
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    set report [open $cell.drc w]
    puts $report "errors $count"
    foreach {why boxes} [drc listall why] {
        puts $report "[llength $boxes] $why"
        foreach b $boxes {
            puts $report "    [lmap v $b {format %.3f [expr {$v / 200.0}]}]"
        }
    }
    close $report

    # Extraction runs on a flat copy, so the netlist holds devices only.
    flatten ${cell}_flat
    load ${cell}_flat
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.pex.spice
    ext2spice lvs
    ext2spice merge aggressive
    ext2spice -o $cell.merged.spice
}

quit -noprompt
