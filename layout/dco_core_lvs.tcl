# -----------------------------------------------------------------------------
# dco_core_lvs.tcl  netgen LVS of dco_core against its composition
# -----------------------------------------------------------------------------

# Run in build/layout after check.tcl, with NETLISTS (the cells' xschem
# netlists), SPICE (the project's spice folder) and NETGEN_SETUP set.
# The reference is read file by file into one netlist, the cells first.

set layout    [readnet spice dco_core.lvs.spice]
set reference [readnet spice $::env(NETLISTS)/cml_stage.spice]
foreach file [list \
        $::env(NETLISTS)/band_cell.spice \
        $::env(NETLISTS)/tap_buffer.spice \
        $::env(NETLISTS)/dac_cell.spice \
        $::env(SPICE)/wires_dco.spice \
        $::env(SPICE)/dco_core.spice] {
    readnet spice $file $reference
}

lvs "$layout dco_core_flat" "$reference dco_core" \
    [file join [file dirname [info script]] dco_core_setup.tcl] dco_core.lvs.out
