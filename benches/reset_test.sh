#!/bin/bash
# Icarus reset check of test_logic; prints unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/icarus}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/test_logic_tb.vvp" "$root/benches/test_logic_tb.sv" "$root/rtl/test_logic.sv"
vvp -n "$work/test_logic_tb.vvp" "$@"
