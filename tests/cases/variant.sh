#!/usr/bin/env bash
# ==========================================================================
# variant.sh - one design variant's benches, on a copy
# ==========================================================================
# usage: tests/cases/variant.sh [--extracted] PATCH BENCH [BENCH ...] [-- signoff sim options]
# --extracted: for a patch that leaves the core alone; the copy reads the
# drawn core from the project's build/, and the routed sequencer either way
set -euo pipefail
extracted=0
if [ "${1:-}" = "--extracted" ]; then extracted=1; shift; fi
patch_file=$(realpath "$1"); shift
benches=()
while [ $# -gt 0 ] && [ "$1" != "--" ] && [ "${1#-}" = "$1" ]; do benches+=("$1"); shift; done
[ "${1:-}" = "--" ] && shift
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/spice" "$root/benches" "$root/signoff" "$root/model" "$root/layout" "$work/"
cd "$work"
patch -p1 --quiet < "$patch_file"
if [ $extracted = 1 ]; then
    # a patch that touches the core would be simulated as drawn before it
    if grep -q '^+++ b/\(spice/crivreg_core\|spice/crivreg_bias\|spice/crivreg_ss\|spice/crivreg_ea\|spice/crivreg_rel\|layout/\)' "$patch_file"; then
        echo "variant.sh: $patch_file changes the drawn core: run it on the schematic" >&2; exit 2
    fi
    for d in layout seq; do
        [ -d "$root/build/$d" ] || { echo "variant.sh: no $root/build/$d (make layout-gds cosim)" >&2; exit 2; }
        mkdir -p build && ln -s "$root/build/$d" "build/$d"
    done
    signoff sim signoff/crivreg.toml "${benches[@]}" --samples 0 "$@"
else
    # the variants change schematic cells: simulate those, not a drawn layout;
    # the macro's benches read the routed sequencer
    if [ -d "$root/build/seq" ]; then mkdir -p build && ln -s "$root/build/seq" build/seq; fi
    signoff sim signoff/crivreg.toml "${benches[@]}" --schematic --samples 0 "$@"
fi
