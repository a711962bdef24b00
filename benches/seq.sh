#!/usr/bin/env bash
# ==========================================================================
# seq.sh - sequencer bench around the model, four corners
# ==========================================================================
# usage (from the project root): bash benches/seq.sh OUT
# Builds benches/tb_seq.sv with rtl/crivreg_seq.sv and model/crivreg.sv in
# Verilator, once for each corner's committed model parameters, and runs it
# with its fixed seed. Prints seq_failures, the sum over the corners.
set -u
fail() { echo "benches/seq.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] && [ -n "$1" ] || fail "usage: bash benches/seq.sh OUT"
out=$1
corners="tt ss_cold ss_hot ff_hot"

command -v verilator >/dev/null || fail "verilator is not on PATH"
for f in benches/tb_seq.sv rtl/crivreg_seq.sv model/crivreg.sv; do
    [ -f "$f" ] || fail "$f is missing (run from the project root)"
done
mkdir -p "$out" || fail "cannot make $out"
out=$(cd "$out" && pwd)

total=0
for c in $corners; do
    params=model/params/$c
    [ -f "$params/crivreg_params.svh" ] || fail "no committed model parameters for $c ($params)"
    obj=$out/obj_$c
    rm -rf "$obj"
    verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -I"$params" \
        --top-module tb_seq --Mdir "$obj" -o tb_seq \
        benches/tb_seq.sv rtl/crivreg_seq.sv model/crivreg.sv > "$out/build_$c.log" 2>&1 \
        || { tail -5 "$out/build_$c.log" >&2; fail "Verilator did not build the bench for $c"; }
    "$obj/tb_seq" > "$out/run_$c.log" 2>&1 \
        || { tail -5 "$out/run_$c.log" >&2; fail "the bench stopped at $c (log: $out/run_$c.log)"; }
    n=$(sed -n 's/^seq_failures = \([0-9][0-9]*\)$/\1/p' "$out/run_$c.log")
    [ "$(printf '%s' "$n" | grep -c .)" -eq 1 ] || fail "the $c run printed no count (log: $out/run_$c.log)"
    sed -n 's/^seq: /seq ('"$c"'): /p' "$out/run_$c.log"
    total=$(( total + n ))
done
echo "seq_failures = $total"
