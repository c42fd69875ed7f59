# -----------------------------------------------------------------------------
# logic.tcl       loop logic around the model, and its reset test
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set dir [bench::workdir]

# -----------------------------------------------------------------------------
# Closed-loop cases in cocotb
# -----------------------------------------------------------------------------

# The whole case list runs in under two minutes; the time-out only ends a hung
# simulation, which then fails the bench.
set runner [bench::path tests/logic/cases_runner.py]
if {[catch {exec env PYTHONDONTWRITEBYTECODE=1 timeout 900 python3 $runner --build $dir/cocotb 2>@1} log]} {
    bench::write $dir/cases.log $log
    bench::fail "logic cases did not run to a verdict, see $dir/cases.log and $dir/cocotb/cases.log"
}
bench::write $dir/cases.log $log

set failures [bench::value $log failures]
set cases    [bench::value $log cases]

# the case table goes to the log, away from the figures
foreach line [split $log \n] {
    if {![regexp {^(failures|cases) = } $line]} { puts stderr $line }
}

# -----------------------------------------------------------------------------
# Reset test in Icarus
# -----------------------------------------------------------------------------

# compile order of the Makefile, then the co-simulation wrappers
if {[catch {exec python3 $runner --sources 2>@1} sources]} {
    bench::fail "RTL sources: $sources"
}
set sources [split [string trim $sources] \n]
lappend sources {*}[lsort [glob -directory [bench::path rtl] *_cosim.sv]]
lappend sources [bench::path tests/rtl/reset_test.sv]

if {[catch {exec iverilog -g2012 -I [bench::path rtl] -s reset_test -o $dir/reset_test.vvp \
        {*}$sources 2>@1} result]} {
    bench::fail "iverilog: $result"
}
# The test ends in $fatal when it finds an unknown bit, after printing the
# count, so a failing run still gives its figure.
catch {exec timeout 300 vvp -n $dir/reset_test.vvp 2>@1} reset_log
bench::write $dir/reset_test.log $reset_log
set unknown [bench::value $reset_log reset_unknown_bits]

bench::figure failures           $failures
bench::figure cases              $cases
bench::figure reset_unknown_bits $unknown
