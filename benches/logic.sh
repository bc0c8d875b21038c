#!/usr/bin/env bash
# Logic testbench and reset test of fb_trim_logic in Icarus Verilog
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# Simulation logs go to stderr, and only the figures to stdout.
run_bench() {
    local top="$1" figure="$2" log="$work/$1.log"
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" \
        "$root/tb/$top.sv" "$root/rtl/fb_trim_logic.sv" >&2
    vvp -n "$work/$top.vvp" >"$log" 2>&1 || { cat "$log" >&2; echo "$top did not run" >&2; exit 1; }
    cat "$log" >&2
    local line
    line="$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1)" ||
        { echo "$top printed no $figure" >&2; exit 1; }
    echo "$line"
}

run_bench fb_trim_logic_tb failures
run_bench fb_trim_logic_reset_tb reset_unknowns
