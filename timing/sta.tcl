# -----------------------------------------------------------------------------
# sta.tcl         setup and hold of the logic netlist at two corners
# -----------------------------------------------------------------------------

set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set netlist   $::env(TIMING_NETLIST)

define_corners slow fast
read_liberty -corner slow $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog $netlist
link_design vintap_logic

# -----------------------------------------------------------------------------
# Clock and boundary
# -----------------------------------------------------------------------------

# Every register takes the FREF falling edge, so a register path has 10 ns.
create_clock -name fref -period 10 [get_ports fref]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Samplers and counter are valid 3 ns after the FREF rising edge and the
# register bus 1 ns after it. Both are taken on the falling edge.
set_input_delay -max 3.0 -clock fref [get_ports {phase[*] count[*]}]
set_input_delay -min 0.0 -clock fref [get_ports {phase[*] count[*]}]
set_input_delay -max 1.0 -clock fref [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -min 0.0 -clock fref [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

# rst_n is synchronised inside. The synchronised reset reaches every
# register unbuffered here, so its recovery and removal are left to the flow,
# which buffers that net.
set_false_path -from [get_ports rst_n]
set_false_path -to [get_pins -hierarchical {*/RESET_B */SET_B}]

# Outputs are levels for the code drivers and the bus, due by the next
# falling edge.
set outputs [get_ports {band[*] fine[*] dco_en lock cal_fail phase_error[*] gear reg_rdata[*]}]
set_output_delay 0.0 -clock fref -clock_fall $outputs
set_load 0.01 $outputs

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -corner $corner -path_delay min -digits 3
    puts "worst_setup_slack $corner [format %.3f [worst_slack -corner $corner -max]]"
    puts "worst_hold_slack $corner [format %.3f [worst_slack -corner $corner -min]]"
}
