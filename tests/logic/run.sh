#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    Compile and run the controller testbenches in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "iverilog is required and not on PATH" >&2; exit 1; }
command -v vvp >/dev/null || { echo "vvp is required and not on PATH" >&2; exit 1; }

# Each testbench must print its result line exactly once. The logs keep the
# whole output and only the result lines reach stdout.
run_bench() {
    local bench=$1 figure=$2
    iverilog -g2012 -Wall -o "$out/$bench.vvp" rtl/levelgate_ctrl.sv "tests/logic/$bench.sv"
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || {
        cat "$out/$bench.log" >&2
        echo "$bench: vvp failed" >&2
        exit 1
    }
    grep '^fail: ' "$out/$bench.log" >&2 || true
    local lines
    lines=$(grep -E "^$figure = [0-9]+$" "$out/$bench.log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        cat "$out/$bench.log" >&2
        echo "$bench: no single '$figure = N' line" >&2
        exit 1
    fi
    echo "$lines"
}

run_bench levelgate_ctrl_tb       failures
run_bench levelgate_ctrl_reset_tb unknown_outputs
