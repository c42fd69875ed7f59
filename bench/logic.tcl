# -----------------------------------------------------------------------------
# logic.tcl       reset test of the loop logic in Icarus
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set dir [bench::workdir]
set sources [lmap name {pkg capture filter regs logic logic_cosim capture_cosim} {bench::path rtl/vintap_$name.sv}]
lappend sources [bench::path tests/rtl/reset_test.sv]

if {[catch {exec iverilog -g2012 -I [bench::path rtl] -s reset_test -o $dir/reset_test.vvp \
        {*}$sources 2>@1} result]} {
    bench::fail "iverilog: $result"
}
if {[catch {exec vvp -n $dir/reset_test.vvp 2>@1} log]} {
    bench::fail "reset test failed: $log"
}
bench::figure reset_unknown_bits [bench::value $log reset_unknown_bits]
