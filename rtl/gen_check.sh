#!/usr/bin/env bash
# Chopping generator: self-checking bench and reset test in Icarus
set -u

out=${SIGNOFF_DIR:-build/gen}
mkdir -p "$out"

fail() {
    echo "gen_check: $*" >&2
    exit 1
}

# one figure line from a log, exactly once, as a whole number
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $log"
    echo "$lines"
}

for bench in chopgen_tb reset_tb; do
    iverilog -g2012 -s $bench -o "$out/$bench.vvp" rtl/chopgen.sv rtl/$bench.sv \
        > "$out/$bench.compile.log" 2>&1 || fail "$bench does not compile, see $out/$bench.compile.log"
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || fail "$bench stopped, see $out/$bench.log"
done

failures=$(figure failures "$out/chopgen_tb.log") || exit 1
unknowns=$(figure reset_unknowns "$out/reset_tb.log") || exit 1
echo "$failures"
echo "$unknowns"
