# -----------------------------------------------------------------------------
# synth.tcl       logic netlist for the timing check
# -----------------------------------------------------------------------------

set liberty $::env(TIMING_LIBERTY)
set netlist $::env(TIMING_NETLIST)
set sources {vintap_pkg vintap_clock_gate vintap_capture vintap_filter vintap_regs vintap_logic}

# The cells come in as black boxes first, so that the clock gate's kit cell
# resolves. read_slang defines SYNTHESIS, which selects that cell.
yosys read_liberty -lib $liberty
yosys read_slang -I rtl --top vintap_logic {*}[lmap name $sources {string cat rtl/ $name .sv}]
yosys synth -top vintap_logic -flatten -noabc
yosys dfflibmap -liberty $liberty

# ABC times combinational logic alone, so its target leaves out the register
# clock-to-output and setup, the 5% derate and the margin for placement.
# Mapped against 10 ns it spends all of that on area.
# The kit flow's own exclusions: lpflow cells serve power domains and the
# probe cells carry metal on every layer.
yosys abc -D 7000 -constr timing/abc.constr -liberty $liberty \
    -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys tee -q -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
