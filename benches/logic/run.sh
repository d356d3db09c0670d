#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# Only the figure goes out bare. Every other line carries the bench's name, so
# that it is never read as a figure.
run() {
    local bench=$1 figure=$2 found
    iverilog -g2012 -o "$out/$bench.vvp" rtl/abord_seq.sv "benches/logic/$bench.sv"
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log"; then
        sed "s/^/$bench: /" "$out/$bench.log" >&2
        echo "$bench: vvp failed" >&2
        exit 1
    fi
    grep -v -E "^$figure = [0-9]+$" "$out/$bench.log" | sed "s/^/$bench: /" || true
    found=$(grep -c -E "^$figure = [0-9]+$" "$out/$bench.log" || true)
    if [ "$found" != 1 ]; then
        echo "$bench: $found lines of $figure, expected one" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$out/$bench.log"
}

run seq_bench failures
run seq_reset unknown_outputs
