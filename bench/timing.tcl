# -----------------------------------------------------------------------------
# timing.tcl      logic setup and hold slack, Yosys and OpenSTA
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set dir [bench::workdir]
foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} { bench::fail "$tool not found" }
}
set libraries [file join [bench::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]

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

set statistics [bench::read [file rootname $::env(TIMING_NETLIST)].stat]
if {![regexp -line {^\s+([0-9]+)\s+\S+\s+cells$} $statistics -> cells]} {
    bench::fail "no cell count in the Yosys statistics"
}
bench::figure cells $cells
