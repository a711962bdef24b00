#!/usr/bin/env bash
# ==========================================================================
# run.sh - make records: flow, simulation, record, model, document
# ==========================================================================
# usage (from the project root): bash records/run.sh
# Exits non-zero when any step fails; without the model, after the VIN
# record, its figures and doc/records.rst are written.
set -u
out=build/records
settings=tests/cases/records.toml
py=${PYTHON_EXE:-python3}
doc=doc/records.rst

fail() { echo "make records: $*" >&2; exit 1; }
now() { date +%s.%N; }
took() { awk -v a="$1" -v b="$(now)" 'BEGIN { printf "%.1f", b - a }'; }

[ -f records/records.py ] || fail "run from the project root (no records/records.py here)"
[ -f "$settings" ] || fail "no settings file $settings"
"$py" -c "import numpy" 2>/dev/null || fail "$py cannot import numpy (set PYTHON_EXE)"
for t in iverilog vvp; do
    command -v $t >/dev/null || fail "$t is not on PATH"
done
tbargs=$("$py" records/records.py tbargs "$settings") || fail "settings not read"
# the document names a clean commit
[ -z "$(git status --porcelain 2>/dev/null)" ] && git rev-parse HEAD >/dev/null 2>&1 \
    || fail "the source tree is not a clean git checkout: commit, then run again"

# flow
rm -rf "$out"
mkdir -p "$out"
echo "== flow: gcd, synthesis to routing, extraction"
t0=$(now)
bash records/flow.sh "$out" || fail "flow step failed"
time_flow=$(took "$t0")

# gate-level simulation
echo "== gate-level simulation: $tbargs"
t0=$(now)
models=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
[ -f "$models" ] || fail "no cell models $models"
iverilog -g2012 -o "$out/tb_gcd.vvp" records/tb_gcd.v "$out/gcd_routed.v" "$models" \
    > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; fail "iverilog stopped"; }
# Icarus ignores the cells' timing; it says so once for each ifnone path
if grep -v "sorry: ifnone with an edge-sensitive path is not supported" "$out/iverilog.log" \
    | grep -q .; then
    cat "$out/iverilog.log" >&2; fail "iverilog printed more than its known timing notes"
fi
# shellcheck disable=SC2086
vvp -n "$out/tb_gcd.vvp" $tbargs +vcd="$out/gcd.vcd" > "$out/vvp.log" 2>&1 \
    || { tail -20 "$out/vvp.log" >&2; fail "simulation failed"; }
grep "^tb_gcd: cycles" "$out/vvp.log" || fail "the testbench printed no summary"
time_simulation=$(took "$t0")

# switching charge, grid, VIN record
echo "== record"
t0=$(now)
"$py" records/records.py generate "$settings" "$out/nets.txt" "$out/gcd.vcd" \
    "$out/vin.txt" "$out/summary.txt" || fail "record generator failed"
time_record=$(took "$t0")

# model
echo "== model"
t0=$(now)
status=0
if msg=$(records/run_model.sh "$out/vin.txt" "$out/vout.txt" 2>&1); then
    "$py" records/records.py noise "$settings" "$out/vin.txt" "$out/vout.txt" \
        "$out/summary.txt" || fail "VOUT figures failed"
    model=ran
else
    echo "$msg" >&2
    model=$(echo "$msg" | tail -1 | sed 's/^records\/run_model.sh: //')
    model=${model:-run_model.sh failed without a message}
    status=1
fi
time_model=$(took "$t0")

{
    echo "time_flow_s = $time_flow"
    echo "time_simulation_s = $time_simulation"
    echo "time_record_s = $time_record"
    echo "time_model_s = $time_model"
    echo "model_status = $model"
} >> "$out/summary.txt"
"$py" records/records.py doc "$settings" "$out/summary.txt" "$doc" || fail "document failed"
echo "== $doc written; flow ${time_flow} s, simulation ${time_simulation} s, record ${time_record} s, model ${time_model} s"
[ $status -eq 0 ] || fail "no model figures: ${model:-run_model.sh failed}"
