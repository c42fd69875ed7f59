# -----------------------------------------------------------------------------
# timing.tcl      logic slack, size and power, Yosys and OpenSTA
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set dir [bench::workdir]
foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} { bench::fail "$tool not found" }
}
set cells     [file join [bench::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd]
set libraries [file join $cells lib]
set models    [file join $cells verilog]

set ::env(TMPDIR)         /tmp
set ::env(TIMING_LIBERTY) [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib]
set ::env(TIMING_NETLIST) [file join $dir vintap_logic.v]

cd [bench::path .]
if {[catch {exec yosys -q -l $dir/yosys.log -c timing/synth.tcl 2>@1} result]} {
    bench::fail "yosys: $result"
}
if {[catch {exec sta -no_init -exit timing/sta.tcl > $dir/sta.log 2>@1} result]} {
    bench::fail "sta: $result"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set report [bench::read $dir/sta.log]
foreach check {setup hold} {
    set worst {}
    foreach corner {slow fast} {
        if {![regexp -line "^worst_${check}_slack $corner (-?\[0-9\]+\\.\[0-9\]+)$" $report -> slack]} {
            bench::fail "no $check slack for the $corner corner in $dir/sta.log"
        }
        bench::figure ${check}_slack_${corner}_ns $slack
        lappend worst $slack
    }
    bench::figure ${check}_slack_ns [tcl::mathfunc::min {*}$worst]
}

# detector inputs, registered on the falling edge
if {![regexp -line {^input_delay ([0-9]+\.[0-9]+)$} $report -> delay]} {
    bench::fail "no input delay in $dir/sta.log"
}
bench::figure input_delay_ns $delay
foreach corner {slow fast} {
    if {![regexp -line "^input_setup_slack $corner (-?\[0-9\]+\\.\[0-9\]+)$" $report -> slack]} {
        bench::fail "no input setup slack for the $corner corner in $dir/sta.log"
    }
    bench::figure input_setup_slack_${corner}_ns $slack
}

set statistics [bench::read [file rootname $::env(TIMING_NETLIST)].stat]
if {![regexp -line {^\s+([0-9]+)\s+\S+\s+cells$} $statistics -> cell_count]} {
    bench::fail "no cell count in the Yosys statistics"
}
set flip_flops 0
set clock_gates 0
foreach {-> count cell} [regexp -all -line -inline {^\s+([0-9]+)\s+\S+\s+sky130_fd_sc_hd__(\w+)$} $statistics] {
    if {[string match {df*} $cell]} { incr flip_flops $count }
    if {[string match {dlclkp*} $cell]} { incr clock_gates $count }
}
if {$flip_flops == 0} { bench::fail "no flip-flop in the Yosys statistics" }
bench::figure cells       $cell_count
bench::figure flip_flops  $flip_flops
bench::figure clock_gates $clock_gates

# -----------------------------------------------------------------------------
# Power at tt
# -----------------------------------------------------------------------------

# The logic bench's cold start at N = 8 runs on the netlist and the kit's
# cell models and dumps every cell pin from lock in TRACK to the end of the
# case. A dump of the RTL would not serve, because read_vcd matches cell
# pins, and the flattened netlist keeps none of the RTL's instances.
set runner   [bench::path tests/logic/cases_runner.py]
set activity $dir/activity.vcd
if {[catch {exec env PYTHONDONTWRITEBYTECODE=1 timeout 900 python3 $runner --build $dir/activity \
        --case cold_start/n=8 --netlist $::env(TIMING_NETLIST) --models $models/primitives.v \
        --models $models/sky130_fd_sc_hd.v --activity $activity 2>@1} log]} {
    bench::write $dir/activity.log $log
    bench::fail "activity run failed, see $dir/activity.log and $dir/activity/cases.log"
}
bench::write $dir/activity.log $log
if {[bench::value $log cases] != 1 || [bench::value $log failures] != 0} {
    bench::fail "the activity case failed on the netlist, see $dir/activity.log"
}

# The window must hold at least 100 FREF periods of the locked loop.
set start [bench::value $log activity_start_ns]
set end   [bench::value $log activity_end_ns]
if {$end - $start < 1000} {
    bench::fail "activity window $start to $end ns is shorter than 100 FREF periods"
}

set ::env(POWER_VCD) $activity
if {[catch {exec sta -no_init -exit timing/power.tcl > $dir/power.log 2>@1} result]} {
    bench::fail "sta power: $result, see $dir/power.log"
}
set report [bench::read $dir/power.log]
if {![regexp -line {^logic_power_mw ([0-9]+\.[0-9]+)$} $report -> power]} {
    bench::fail "no logic power in $dir/power.log"
}
bench::figure logic_activity_start_ns $start
bench::figure logic_activity_end_ns   $end
bench::figure logic_power_mw          $power
