#!/usr/bin/env bash
# ==========================================================================
# run.sh - known-answer tests for records/records.py
# ==========================================================================
# usage (from the project root): bash tests/cases/records/run.sh
set -u
py=${PYTHON_EXE:-python3}
if [ ! -f records/records.py ]; then
    echo "FAIL: run from the project root (no records/records.py here)"; exit 1
fi
if ! "$py" -c "import numpy" 2>/dev/null; then
    echo "FAIL: $py cannot import numpy (set PYTHON_EXE)"; exit 1
fi
rm -rf build/records_tests
mkdir -p build/records_tests
OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 "$py" tests/cases/records/test_records.py build/records_tests
