#!/usr/bin/env bash
# ==========================================================================
# flow.sh - gcd through the stock flow, nets extracted
# ==========================================================================
# usage (from the project root): bash records/flow.sh [OUT]
# OUT defaults to build/records; the flow runs in OUT/flow.
set -u
out=${1:-build/records}
here=$(cd "$(dirname "$0")" && pwd)

fail() { echo "records/flow.sh: $*" >&2; exit 1; }

# tools and kit
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"
stock=$FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk
[ -f "$stock" ] || fail "no gcd configuration for ihp-sg13g2 under \$FLOW_HOME ($stock)"
for t in make openroad yosys; do
    command -v $t >/dev/null || fail "$t is not on PATH"
done

rm -rf "$out/flow"
mkdir -p "$out/flow" || fail "cannot make $out/flow"
out=$(cd "$out" && pwd)
flow=$out/flow
# the stock configuration made flat, so that net names match between the
# netlist, the simulation and the extraction; SWAP_ARITH_OPERATORS needs the
# hierarchical mode, which OpenROAD marks as in development (ORD-0012)
grep -v -x -e 'export OPENROAD_HIERARCHICAL = 1' -e 'export SWAP_ARITH_OPERATORS = 1' \
    "$stock" > "$flow/config.mk" || fail "cannot copy $stock"
[ $(( $(wc -l < "$stock") - $(wc -l < "$flow/config.mk") )) -eq 2 ] \
    || fail "the stock gcd configuration no longer sets OPENROAD_HIERARCHICAL and SWAP_ARITH_OPERATORS as expected"
if grep -q 'HIERARCHICAL\|SWAP_ARITH' "$flow/config.mk"; then
    fail "the copied gcd configuration still asks for a hierarchical run"
fi

# synthesis to detailed routing
cd "$flow" || fail "cannot enter $flow"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$flow" \
    NUM_CORES=2 route > "$flow/flow.log" 2>&1 \
    || { tail -30 "$flow/flow.log" >&2; fail "the flow stopped (log: $flow/flow.log)"; }
routed=$flow/results/ihp-sg13g2/gcd/base/5_route.odb
[ -f "$routed" ] || fail "the flow ended without $routed"

# extraction, netlist, net table
platform=$FLOW_HOME/platforms/ihp-sg13g2
ODB=$routed SDC=$flow/results/ihp-sg13g2/gcd/base/5_route.sdc \
LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib RCX=$platform/rcx_patterns.rules \
OUT=$out openroad -no_init -exit "$here/nets.tcl" > "$out/nets.log" 2>&1 \
    || { tail -30 "$out/nets.log" >&2; fail "extraction stopped (log: $out/nets.log)"; }
for f in gcd_routed.v gcd.spef nets.txt; do
    [ -s "$out/$f" ] || fail "extraction wrote no $out/$f"
done
echo "records/flow.sh: routed gcd, $(grep -c '^[^#]' "$out/nets.txt") nets in $out/nets.txt"
