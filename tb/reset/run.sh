#!/usr/bin/env bash
# Build and run the Icarus reset, marker and duty-cycle walk tests of haglane_logic
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
rtl="$here/../../rtl"
build="${1:-${BUILD:-$here/../../build/tb_reset}}"
mkdir -p "$build"

echo "compiling the reset test"
iverilog -g2012 -o "$build/reset_test.vvp" -s reset_test "$here/reset_test.v" "$rtl"/*.sv
echo "running the reset test"
vvp -n "$build/reset_test.vvp"

echo "compiling the marker test"
iverilog -g2012 -o "$build/marker_test.vvp" -s marker_test "$here/marker_test.v" "$rtl"/*.sv
echo "running the marker test"
vvp -n "$build/marker_test.vvp"

echo "compiling the duty-cycle walk test"
iverilog -g2012 -o "$build/duty_test.vvp" -s duty_test "$here/duty_test.v" "$rtl"/*.sv
echo "running the duty-cycle walk test"
vvp -n "$build/duty_test.vvp"
