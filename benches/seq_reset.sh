#!/usr/bin/env bash
# ==========================================================================
# seq_reset.sh - reset test on the RTL and the flow's netlist
# ==========================================================================
# usage (from the project root): bash benches/seq_reset.sh OUT
# The gate-level netlist is the flow's own, build/seq/crivreg_seq.v from
# make seq: the one the macro's co-simulation runs.
set -u
fail() { echo "benches/seq_reset.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] && [ -n "$1" ] || fail "usage: bash benches/seq_reset.sh OUT"
out=$1

# ---- tools and cell models ----
for t in iverilog vvp; do
    command -v $t >/dev/null || fail "$t is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set (the folder that holds ihp-sg13g2)"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in sg13g2_stdcell.v sg13g2_udp.v; do
    [ -f "$cells/$f" ] || fail "the kit lacks $cells/$f"
done
for f in benches/seq_reset.sv rtl/crivreg_seq.sv; do
    [ -f "$f" ] || fail "$f is missing (run from the project root)"
done
netlist=build/seq/crivreg_seq.v
[ -s "$netlist" ] || fail "$netlist, the flow's netlist, is missing (make seq)"
mkdir -p "$out" || fail "cannot make $out"

# ---- RTL, then gates ----
# Icarus says "sorry" for the cells' edge-sensitive ifnone paths and goes on;
# the run has no delays.
total=0
for view in rtl gates; do
    case $view in
        rtl)   src="rtl/crivreg_seq.sv" ;;
        gates) src="$netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v" ;;
    esac
    iverilog -g2012 -o "$out/$view.vvp" benches/seq_reset.sv $src > "$out/${view}_compile.log" 2>&1 \
        || { tail -5 "$out/${view}_compile.log" >&2; fail "Icarus did not compile the $view view"; }
    vvp -n "$out/$view.vvp" > "$out/$view.log" 2>&1 \
        || { tail -5 "$out/$view.log" >&2; fail "the $view run stopped (log: $out/$view.log)"; }
    n=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$out/$view.log")
    [ "$(printf '%s' "$n" | grep -c .)" -eq 1 ] \
        || { grep '^seq_reset:' "$out/$view.log" >&2; fail "the $view run printed no count (log: $out/$view.log)"; }
    grep '^seq_reset:' "$out/$view.log" | sed "s/^seq_reset:/seq_reset ($view):/" >&2
    total=$(( total + n ))
done
echo "reset_unknown = $total"
