# Loop logic: package constant read as an implicit net

## 1. Failure

Icarus Verilog 13 compiled the expression state_next == STATE_TRACK, written in a port connection of vintap_logic, with a warning that it had made an implicit wire named STATE_TRACK. The start-in-tracking gear would then have compared against a floating net.

## 2. Cause

Icarus does not resolve a package enum constant imported in the module header when the constant stands in a port connection expression.

## 3. Fix

The comparison is assigned to a named signal (load_track) and the port takes that signal. Every RTL file now sets `default_nettype none`, so any such case fails to compile instead of warning.
