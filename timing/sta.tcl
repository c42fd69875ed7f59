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

# At 400 MHz and ss_hot the count settles at most 3.94 ns after the FREF
# rising edge: one DCO period after the earliest retiming plus the count
# registers, 1.44 ns, measured by the counter bench at band 16, fine 64
# (419 MHz). 0.36 ns is added for the lowest fine code of the band the loop
# runs in there (band 17 at fine 0, 377 MHz, 0.15 ns later) and for wiring.
# The loop takes code and count on the falling edge. Band trials take them
# on the next rising edge, which this delay does not bound, and the counter
# bench's row counter_wrong_cycle covers them at the slowest trial. The
# register bus is valid 1 ns after the rising edge.
set arrival 4.3
set_input_delay -max $arrival -clock fref [get_ports {phase[*] count[*]}]
set_input_delay -min 0.0      -clock fref [get_ports {phase[*] count[*]}]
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

set detector [get_ports {phase[*] count[*]}]
puts "input_delay [format %.2f $arrival]"
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -corner $corner -path_delay min -digits 3
    report_checks -corner $corner -path_delay max -from $detector -digits 3
    puts "worst_setup_slack $corner [format %.3f [worst_slack -corner $corner -max]]"
    puts "worst_hold_slack $corner [format %.3f [worst_slack -corner $corner -min]]"
    set path [find_timing_paths -corner $corner -path_delay max -from $detector]
    puts "input_setup_slack $corner [format %.3f [get_property $path slack]]"
}
