#!/usr/bin/env bash
# ==========================================================================
# run.sh - make spice's set-up path on a clean copy
# ==========================================================================
# usage (from the project root): bash tests/cases/make/run.sh
# The copy holds the tracked files alone and an empty HOME; the sequencer is
# routed for real, signoff is tests/cases/make/standin.sh.
set -u
if [ ! -f Makefile ] || [ ! -f tests/cases/make/standin.sh ]; then
    echo "FAIL: run from the project root (no Makefile or tests/cases/make/standin.sh here)"; exit 1
fi
for tool in git tar make; do
    command -v "$tool" >/dev/null 2>&1 || { echo "FAIL: $tool is not installed"; exit 1; }
done
git rev-parse --git-dir >/dev/null 2>&1 || { echo "FAIL: not a git checkout (git ls-files)"; exit 1; }

work=$(mktemp -d) || { echo "FAIL: cannot make a temporary folder"; exit 1; }
trap 'rm -rf "$work"' EXIT
copy=$work/crivreg
calls=$work/calls
mkdir -p "$copy" "$work/home" "$calls"
# ---- tracked files only ----
if ! git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$copy"; then
    echo "FAIL: cannot copy the tracked files"; exit 1
fi
if [ -e "$copy/build" ]; then
    echo "FAIL: the copy holds build/"; exit 1
fi
benches=$(sed -n 's/^BENCHES *:= *//p' "$copy/Makefile")
schbench=$(sed -n 's/^SCHBENCH *:= *//p' "$copy/Makefile")
if [ -z "$benches" ] || [ -z "$schbench" ]; then
    echo "FAIL: no BENCHES or SCHBENCH line in the Makefile"; exit 1
fi

passed=0; failed=0
verdict() {
    if [ -z "$why" ]; then
        echo "PASS $1"; passed=$((passed + 1))
    else
        echo "FAIL $1:$why"; failed=$((failed + 1))
        [ -f "$work/$1.out" ] && tail -15 "$work/$1.out" | sed 's/^/    /'
    fi
}

# make in the copy: a fresh environment for the make variables, empty HOME
runmake() {
    local name=$1; shift
    rm -f "$calls"/calls.log "$calls"/env.log
    ( cd "$copy" && env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u JOBS -u SIGNOFF \
        -u CORNER -u VIN -u TEMP -u SAMPLES HOME="$work/home" STANDIN_DIR="$calls" \
        make "$@" SIGNOFF="sh tests/cases/make/standin.sh" ) > "$work/$name.out" 2>&1
    rc=$?
}
ncalls() { if [ -f "$calls/calls.log" ]; then grep -c . "$calls/calls.log"; else echo 0; fi; }

# ---- values that stop before anything runs ----
for entry in "temp_200|CORNER=ss VIN=1.15 TEMP=200|TEMP=200 is outside" \
             "corner_nokit|CORNER=nokit|CORNER=nokit is neither"; do
    IFS='|' read -r name args message <<< "$entry"
    runmake "$name" spice $args
    why=""
    [ "$rc" = 2 ] || why+=" exit $rc, want 2;"
    grep -q "^make spice: $message" "$work/$name.out" || why+=" no message '$message';"
    [ ! -e "$copy/build/seq" ] || why+=" build/seq made;"
    [ "$(ncalls)" = 0 ] || why+=" signoff called;"
    verdict "$name"
done

# ---- the promised commands ----
# corner name | make arguments | VIN | TEMP | extra signoff option
for entry in "ss_1v15_m40c|CORNER=ss VIN=1.15 TEMP=-40|1.15|-40|" \
             "ff_1v32_m40c|CORNER=ff VIN=1.32 TEMP=-40|1.32|-40|" \
             "ss_1v15_m40c|CORNER=ss VIN=1.15 TEMP=-40 SAMPLES=0|1.15|-40|--samples 0"; do
    IFS='|' read -r corner args vin temp extra <<< "$entry"
    name="spice_$corner${extra:+_samples0}"
    runmake "$name" spice $args
    why=""
    [ "$rc" = 0 ] || why+=" exit $rc;"
    for f in crivreg_seq.v crivreg_seq.gds crivreg_seq.lef crivreg_seq.vvp; do
        [ -s "$copy/build/seq/$f" ] || why+=" no build/seq/$f;"
    done
    toml=$copy/build/corners/$corner.toml
    if [ ! -f "$toml" ]; then
        why+=" no build/corners/$corner.toml;"
    else
        grep -qx "name = \"$corner\"" "$toml" || why+=" $corner.toml names another corner;"
        grep -qx "vdd = $vin" "$toml" || why+=" $corner.toml: vdd is not $vin;"
        grep -qx "temp = $temp" "$toml" || why+=" $corner.toml: temp is not $temp;"
    fi
    [ -f "$copy/build/corners/${corner}_devices.toml" ] || why+=" no build/corners/${corner}_devices.toml;"
    [ ! -s "$calls/env.log" ] || why+=" signoff saw $(head -1 "$calls/env.log");"
    grep -q "^standin: TEMP not in the environment$" "$work/$name.out" || why+=" no TEMP line from the stand-in;"
    if [ "$(ncalls)" = 0 ]; then
        why+=" signoff not called;"
    else
        want=0
        for b in $benches $schbench; do
            want=$((want + 1))
            case " $schbench " in
                *" $b "*) line="sim build/corners/${corner}_devices.toml $b --corner $corner" ;;
                *)        line="sim build/corners/$corner.toml $b --schematic --corner $corner" ;;
            esac
            line+="${extra:+ $extra} -j [0-9]+ --out build/spice/$b"
            n=$(grep -Ecx "$line" "$calls/calls.log")
            [ "$n" = 1 ] || why+=" $b called $n times as '$line';"
            grep -q "^== $b: exit 0 after" "$work/$name.out" || why+=" $b's result not printed;"
        done
        [ "$(ncalls)" = "$want" ] || why+=" $(ncalls) signoff calls, want $want;"
    fi
    verdict "$name"
done

# ---- a missed row, an unreadable configuration: make stops with the bench's status ----
for entry in "missed_row|exit_dc|1" "unreadable_config|exit_all|2"; do
    IFS='|' read -r name file code <<< "$entry"
    echo "$code" > "$calls/$file"
    runmake "$name" spice CORNER=ss VIN=1.15 TEMP=-40
    rm -f "$calls/$file"
    why=""
    [ "$rc" != 0 ] || why+=" exit 0;"
    grep -q "\[Makefile:[0-9]*: spice\] Error $code$" "$work/$name.out" || why+=" make spice did not end with Error $code;"
    if [ "$code" = 2 ]; then
        [ "$(ncalls)" -le 2 ] || why+=" $(ncalls) benches run after an exit 2;"
    else
        grep -q "^== dc: exit 1 after" "$work/$name.out" || why+=" dc's exit not printed;"
    fi
    verdict "$name"
done

# ---- a flow that fails after routing leaves no netlist for the next make ----
echo 'error "planted by tests/cases/make/run.sh"' >> "$copy/rtl/seq_figures.tcl"
runmake failed_flow spice CORNER=ss VIN=1.15 TEMP=-40
why=""
[ "$rc" != 0 ] || why+=" exit 0;"
grep -q "^rtl/flow.sh: the slow session stopped" "$work/failed_flow.out" || why+=" the flow did not stop at the slow session;"
for f in crivreg_seq.v crivreg_seq.gds crivreg_seq.lef; do
    [ ! -e "$copy/build/seq/$f" ] || why+=" build/seq/$f left behind;"
done
[ "$(ncalls)" = 0 ] || why+=" signoff called;"
verdict failed_flow

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
