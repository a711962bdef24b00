#!/usr/bin/env bash
# ==========================================================================
# run.sh - known-answer tests for layout/rules.py
# ==========================================================================
# usage (from the project root): bash tests/cases/rules/run.sh
set -u
out=build/rules
py=${PYTHON_EXE:-python3}
rules="LU.b M1.e M2.e M3.e M4.e M5.e M1.f M2.f M3.f M4.f M5.f TM2.bR"

if [ ! -f layout/rules.py ]; then
    echo "FAIL: run from the project root (no layout/rules.py here)"; exit 1
fi
if ! "$py" -c "import klayout.db" 2>/dev/null; then
    echo "FAIL: $py cannot import klayout (set PYTHON_EXE)"; exit 1
fi
mkdir -p "$out"
rm -f "$out/missing.gds"
if ! "$py" tests/cases/rules/make_cases.py "$out"; then
    echo "FAIL: case generator"; exit 1
fi

# name | GDS [top cell] | exit status | counts other than zero
cases=(
    "clean|clean.gds|0|"
    "clean_named|clean.gds clean|0|"
    "lu_far_21um|lu_far.gds|1|LU.b=1"
    "lu_diagonal_21um|lu_diag.gds|1|LU.b=1"
    "lu_ptap_in_nwell|lu_nwell_tap.gds|1|LU.b=1"
    "m1_wide_0.21|m1e_bad.gds|1|M1.e=1"
    "m2_m5_wide_0.23|mne_bad.gds|1|M2.e=1 M3.e=1 M4.e=1 M5.e=1"
    "m1_m5_10um_0.59|mf_bad.gds|1|M1.f=1 M2.f=1 M3.f=1 M4.f=1 M5.f=1"
    "tm2_wide_4.99|tm2_bad.gds|1|TM2.bR=1"
    "wide_beside_narrow_short|narrow_bad.gds|1|M1.e=1 M2.e=1 M3.e=1 M4.e=1 M5.e=1 M1.f=1 M2.f=1 M3.f=1 M4.f=1 M5.f=1 TM2.bR=1"
    "missing_gds|missing.gds|2|"
    "garbled_gds|garbled.gds|2|"
    "junk_after_gds_header|header_junk.gds|2|"
    "oasis_named_gds|oasis.gds|2|"
    "truncated_gds|truncated.gds|2|"
    "no_cell|empty.gds|2|"
    "no_such_top|clean.gds nosuch|2|"
    "two_tops_unnamed|two_tops.gds|2|"
)

passed=0; failed=0
for entry in "${cases[@]}"; do
    IFS='|' read -r name args want_rc want <<< "$entry"
    read -r gds top <<< "$args"
    stdout=$("$py" layout/rules.py "$out/$gds" $top 2>"$out/$name.err")
    rc=$?
    why=""
    # counts as printed; any other unindented line is unparsed
    declare -A got=()
    while IFS= read -r line; do
        case "$line" in
            "  "*) ;;
            *) if [[ $line =~ ^([A-Za-z0-9.]+)\ +violations\ ([0-9]+)$ ]]; then
                   got[${BASH_REMATCH[1]}]=${BASH_REMATCH[2]}
               elif [ -n "$line" ]; then
                   why+=" unparsed line '$line';"
               fi ;;
        esac
    done <<< "$stdout"
    [ "$rc" = "$want_rc" ] || why+=" exit $rc, want $want_rc;"
    if [ "$want_rc" = 2 ]; then
        [ ${#got[@]} -eq 0 ] || why+=" printed counts on a failed check;"
        [ -s "$out/$name.err" ] || why+=" no message;"
    else
        for r in $rules; do
            w=0
            for kv in $want; do [ "${kv%%=*}" = "$r" ] && w=${kv#*=}; done
            if [ -z "${got[$r]:-}" ]; then why+=" no $r line;"
            elif [ "${got[$r]}" != "$w" ]; then why+=" $r ${got[$r]}, want $w;"
            fi
        done
        for r in "${!got[@]}"; do
            [[ " $rules " == *" $r "* ]] || why+=" unknown rule $r;"
        done
    fi
    unset got
    if [ -z "$why" ]; then
        echo "PASS $name (exit $rc)"; passed=$((passed + 1))
    else
        echo "FAIL $name:$why"; failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
