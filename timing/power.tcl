# -----------------------------------------------------------------------------
# power.tcl       logic power at tt from a locked-loop activity file
# -----------------------------------------------------------------------------

set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set netlist   $::env(TIMING_NETLIST)
set activity  $::env(POWER_VCD)

read_liberty $libraries/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $netlist
link_design vintap_logic

create_clock -name fref -period 10 [get_ports fref]
set outputs [get_ports {band[*] fine[*] dco_en lock cal_fail phase_error[*] gear reg_rdata[*]}]
set_load 0.01 $outputs

# -----------------------------------------------------------------------------
# Activity
# -----------------------------------------------------------------------------

# Every pin must take its activity from the file. A pin left out would get
# the default input activity, and a register behind a clock gate the full
# clock rate. read_vcd also checks the file's FREF period against the clock.
sta::redirect_string_begin
read_vcd -scope vintap_logic $activity
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation

if {![regexp -line {^vcd\s+([0-9]+)$} $annotation -> annotated] || $annotated == 0} {
    error "no pin activity read from $activity"
}
if {![regexp -line {^unannotated\s+([0-9]+)$} $annotation -> unannotated] || $unannotated != 0} {
    error "pins without activity from $activity"
}
if {[regexp -nocase {warning} $annotation]} {
    error "read_vcd warned on $activity"
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

report_power -digits 4
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $total] || $total <= 0} {
    error "no power result"
}
puts "logic_power_mw [format %.3f [expr {$total * 1e3}]]"
