#!/usr/bin/env bash
# ==========================================================================
# run_model.sh - the regulator model driven by a VIN record
# ==========================================================================
# usage (from the project root): records/run_model.sh VIN_FILE VOUT_FILE
# VIN_FILE: "time_s vin_V" lines; VOUT_FILE: "time_s vin_V vout_V" lines.
set -u
fail() { echo "records/run_model.sh: $*" >&2; exit 1; }

[ $# -eq 2 ] || fail "usage: records/run_model.sh VIN_FILE VOUT_FILE"
vin=$1
vout=$2
[ -s "$vin" ] || fail "no VIN record $vin"
rm -f "$vout"
[ -f model/crivreg.sv ] || fail "model/crivreg.sv is missing"

# model fitted at tt on the extracted core, at the record's mean load
ma=$("${PYTHON_EXE:-python3}" -c 'import sys, tomllib; print(tomllib.load(open(sys.argv[1], "rb"))["load"]["mean_current_mA"]["value"])' tests/cases/records.toml) \
    || fail "no mean_current_mA in tests/cases/records.toml"
run=build/records/model
rm -rf "$run"
make -s layout-gds > build/records/layout.log 2>&1 || fail "core layout failed (build/records/layout.log)"
signoff sim signoff/crivreg.toml model --corner tt --samples 0 -j 1 --out "$run" \
    > build/records/model_fit.log 2>&1 || fail "model bench failed at tt (build/records/model_fit.log)"
exe=$(find "$run" -path "*/obj/tb_crivreg" -type f | head -1)
[ -n "$exe" ] && [ -x "$exe" ] || fail "no model binary under $run"

# record in, VOUT out
"$exe" "+vin_file=$(realpath "$vin")" "+vout_file=$(realpath -m "$vout")" "+iload_ma=$ma" \
    > build/records/model_run.log 2>&1 || fail "model run on the record failed (build/records/model_run.log)"
[ -s "$vout" ] || fail "the model wrote no VOUT"
