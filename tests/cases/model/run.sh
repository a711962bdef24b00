#!/usr/bin/env bash
# ==========================================================================
# run.sh - known-answer tests of the model bench
# ==========================================================================
# usage (from the project root): bash tests/cases/model/run.sh
set -u
out=build/model_tests
py=${PYTHON_EXE:-python3}

if [ ! -f model/run.py ]; then
    echo "FAIL: run from the project root (no model/run.py here)"; exit 1
fi
for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null 2>&1 || { echo "FAIL: $tool is not installed"; exit 1; }
done
rm -rf "$out"
mkdir -p "$out"
"$py" tests/cases/model/test_model.py "$out"
