#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh          compile and run every RTL testbench
# -----------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
BUILD=build/rtl

# RTL_INCLUDE points at another folder holding vintap_gains.svh, for a trial
# of gains that are not yet in rtl/
INCLUDE=${RTL_INCLUDE:-rtl}

RTL=(
    rtl/vintap_pkg.sv
    rtl/vintap_clock_gate.sv
    rtl/vintap_capture.sv
    rtl/vintap_filter.sv
    rtl/vintap_regs.sv
    rtl/vintap_logic.sv
    rtl/vintap_logic_cosim.sv
    rtl/vintap_capture_cosim.sv
)

# -----------------------------------------------------------------------------
# Tools and sources
# -----------------------------------------------------------------------------

for tool in "$IVERILOG" "$VVP"; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 2; }
done
[ -f "$INCLUDE/vintap_gains.svh" ] || { echo "run.sh: $INCLUDE/vintap_gains.svh is missing" >&2; exit 2; }

shopt -s nullglob
TESTS=(tests/rtl/*_test.sv)
[ ${#TESTS[@]} -gt 0 ] || { echo "run.sh: no testbench in tests/rtl" >&2; exit 2; }

mkdir -p "$BUILD"

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

status=0
summary=()

for source in "${TESTS[@]}"; do
    name=$(basename "$source" .sv)
    image="$BUILD/$name.vvp"
    log="$BUILD/$name.log"

    if ! "$IVERILOG" -g2012 -Wall -I "$INCLUDE" -I tests/rtl -s "$name" -o "$image" "${RTL[@]}" "$source" \
            > "$BUILD/$name.compile.log" 2>&1; then
        cat "$BUILD/$name.compile.log"
        summary+=("$(printf '%-18s compile error' "$name")")
        status=1
        continue
    fi

    "$VVP" -n "$image" > "$log" 2>&1
    code=$?
    cat "$log"

    # the last "N passed, N failed" line is the verdict, and a missing one fails
    verdict=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    failed=$(sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/' <<< "$verdict")
    if [ $code -ne 0 ] || [ -z "$verdict" ] || [ "$failed" != "0" ]; then
        summary+=("$(printf '%-18s FAIL  %s (exit %d)' "$name" "${verdict:-no verdict}" "$code")")
        status=1
    else
        summary+=("$(printf '%-18s pass  %s' "$name" "$verdict")")
    fi
done

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

echo
printf '%s\n' "${summary[@]}"
exit $status
