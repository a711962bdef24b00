#!/usr/bin/env bash
# ==========================================================================
# run.sh - known-answer tests for rtl/seq_spice.py and benches/seq_leak.py
# ==========================================================================
# usage (from the project root): bash tests/cases/seq_leak/run.sh
set -u
py=${PYTHON_EXE:-python3}
if [ ! -f rtl/seq_spice.py ] || [ ! -f benches/seq_leak.py ]; then
    echo "FAIL: run from the project root (no rtl/seq_spice.py here)"; exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ]; then
    echo "FAIL: the kit's standard-cell SPICE is missing (PDK_ROOT)"; exit 1
fi
rm -rf build/seq_leak_tests
mkdir -p build/seq_leak_tests
"$py" tests/cases/seq_leak/test_seq_spice.py build/seq_leak_tests
