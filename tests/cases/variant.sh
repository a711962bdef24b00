#!/usr/bin/env bash
# ==========================================================================
# variant.sh - one design variant's benches, on a copy
# ==========================================================================
# usage: tests/cases/variant.sh PATCH BENCH [BENCH ...] [-- signoff sim options]
set -euo pipefail
patch_file=$(realpath "$1"); shift
benches=()
while [ $# -gt 0 ] && [ "$1" != "--" ] && [ "${1#-}" = "$1" ]; do benches+=("$1"); shift; done
[ "${1:-}" = "--" ] && shift
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/spice" "$root/benches" "$root/signoff" "$root/model" "$work/"
cd "$work"
patch -p1 --quiet < "$patch_file"
# the variants change schematic cells: simulate those, not a drawn layout
signoff sim signoff/crivreg.toml "${benches[@]}" --schematic --samples 0 "$@"
