# -----------------------------------------------------------------------------
# dco_core_setup.tcl  netgen setup for dco_core against its composition
# -----------------------------------------------------------------------------

source $::env(NETGEN_SETUP)

# The composition's wire loads are capacitors of the benches, not drawn
ignore class "-circuit2 wires_dco"
