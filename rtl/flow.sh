#!/usr/bin/env bash
# ==========================================================================
# flow.sh - crivreg_seq through the stock flow, slack and power
# ==========================================================================
# usage (from the project root): bash rtl/flow.sh OUT
# The flow runs in OUT/flow; OUT gets the netlist, GDS, LEF and the figures'
# logs only once every step has passed. NUM_CORES defaults to 2.
set -u
# A temperature from make's command line is no temporary folder for Icarus.
unset TEMP VIN CORNER
fail() { echo "rtl/flow.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] && [ -n "$1" ] || fail "usage: bash rtl/flow.sh OUT"
out=$1
here=$(cd "$(dirname "$0")" && pwd)
cores=${NUM_CORES:-2}

# ---- tools and kit ----
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME holds no flow Makefile"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -f "$platform/config.mk" ] || fail "no ihp-sg13g2 platform under \$FLOW_HOME ($platform)"
lib=$platform/lib
for f in "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
         "$lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$platform/rcx_patterns.rules"; do
    [ -f "$f" ] || fail "the platform lacks $f"
done
for t in make openroad yosys klayout iverilog vvp; do
    command -v $t >/dev/null || fail "$t is not on PATH"
done
for f in crivreg_seq.sv crivreg_seq.sdc config.mk seq_pdn.tcl seq_tracks.tcl seq_fastroute.tcl \
         seq_post_cts.tcl seq_figures.tcl; do
    [ -f "$here/$f" ] || fail "rtl/$f is missing"
done

mkdir -p "$out" || fail "cannot make $out"
out=$(cd "$out" && pwd)
flow=$out/flow
stage=$flow/stage
results="crivreg_seq.gds crivreg_seq.lef activity.vvp activity.vcd activity_compile.log activity.log
         figures_slow.log figures_fast.log figures_power.log crivreg_seq.v"
# old results out first: a failed run leaves none behind
for f in $results; do
    rm -f "$out/$f" || fail "cannot remove $out/$f"
done
rm -rf "$flow" || fail "cannot remove $flow"
mkdir -p "$stage" || fail "cannot make $stage"

# ---- synthesis to final GDS, then the abstract ----
# The caller's make passes its command-line variables in MAKEFLAGS.
cd "$flow" || fail "cannot enter $flow"
start=$SECONDS
env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$flow" \
    NUM_CORES="$cores" finish generate_abstract > "$flow/flow.log" 2>&1 \
    || { tail -30 "$flow/flow.log" >&2; fail "the flow stopped (log: $flow/flow.log)"; }
echo "rtl/flow.sh: flow done in $(( SECONDS - start )) s on $cores cores" >&2
res=$flow/results/ihp-sg13g2/crivreg_seq/base
logs=$flow/logs/ihp-sg13g2/crivreg_seq/base
for f in 6_final.odb 6_final.spef 6_final.v 6_final.gds crivreg_seq.lef; do
    [ -s "$res/$f" ] || fail "the flow ended without $res/$f"
done
cp "$res/6_final.v" "$stage/crivreg_seq.v" && cp "$res/6_final.gds" "$stage/crivreg_seq.gds" \
    && cp "$res/crivreg_seq.lef" "$stage/crivreg_seq.lef" || fail "cannot copy the results into $stage"

# ---- routed violations: detailed route's last count ----
[ -f "$logs/5_2_route.log" ] || fail "no detailed-route log $logs/5_2_route.log"
grep -q 'DRT-0198\] Complete detail routing' "$logs/5_2_route.log" \
    || fail "detailed routing did not complete (log: $logs/5_2_route.log)"
viol=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$viol" ] || fail "no violation count in $logs/5_2_route.log"

# ---- activity in ON: the routed netlist in Icarus, no delays ----
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$here/../benches/seq_activity.sv"; do
    [ -f "$f" ] || fail "$f is missing (PDK_ROOT, or the project's benches)"
done
iverilog -g2012 -o "$stage/activity.vvp" "$here/../benches/seq_activity.sv" "$stage/crivreg_seq.v" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$stage/activity_compile.log" 2>&1 \
    || { tail -5 "$stage/activity_compile.log" >&2; fail "Icarus did not compile the routed netlist"; }
vvp -n "$stage/activity.vvp" +vcd="$stage/activity.vcd" > "$stage/activity.log" 2>&1 \
    || { tail -5 "$stage/activity.log" >&2; fail "the activity run stopped (log: $stage/activity.log)"; }
grep -q '^seq_activity: 200 cycles of ON dumped$' "$stage/activity.log" && [ -s "$stage/activity.vcd" ] \
    || fail "the activity run dumped no ON state (log: $stage/activity.log)"

# ---- slack at each corner, power at typical: one session each ----
figures=""
for mode in slow fast power; do
    case $mode in
        slow)  l=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast)  l=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        power) l=$lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    SEQ_MODE=$mode SEQ_LIB=$l SEQ_ODB=$res/6_final.odb SEQ_SPEF=$res/6_final.spef \
    SEQ_SDC=$here/crivreg_seq.sdc SEQ_VCD=$stage/activity.vcd openroad -no_init -exit "$here/seq_figures.tcl" \
        > "$stage/figures_$mode.log" 2>&1 \
        || { tail -20 "$stage/figures_$mode.log" >&2; fail "the $mode session stopped (log: $stage/figures_$mode.log)"; }
    got=$(grep -E '^seq_[a-z_]+ = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' "$stage/figures_$mode.log")
    want=2; [ $mode = power ] && want=1
    [ "$(printf '%s\n' "$got" | grep -c .)" -eq $want ] \
        || fail "the $mode session printed no figures as expected (log: $stage/figures_$mode.log)"
    figures="$figures$got"$'\n'
done

# ---- results into OUT, the netlist last ----
for f in $results; do
    mv -f "$stage/$f" "$out/$f" || fail "cannot move $f into $out"
done

# ---- figures ----
value() { printf '%s' "$figures" | sed -n "s/^$1 = //p"; }
power=$(value seq_power_w)
current=$(awk -v p="$power" 'BEGIN { printf "%.4f", p / 1.20 * 1e6 }')
grep -h '^crivreg_seq:' "$out/figures_power.log" >&2
echo "seq_violations = $viol"
for f in setup_slow setup_fast hold_slow hold_fast; do
    echo "seq_${f}_ns = $(value seq_${f}_ns)"
done
echo "logic_current_ua = $current"
