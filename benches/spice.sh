#!/usr/bin/env bash
# ==========================================================================
# spice.sh - benches at once, each shown as it ends
# ==========================================================================
# usage (from the project root): bash benches/spice.sh CORES OUT < LIST
# LIST: one bench a line, NAME CORES COMMAND [ARG...], started in its order
# while the cores last; its output goes to OUT/NAME.log and is printed when
# it ends. Exit: the highest status of any bench; once one exits 2 (a
# configuration it cannot read) no other starts.
set -u -f
fail() { echo "benches/spice.sh: $*" >&2; exit 2; }
[ $# -eq 2 ] || fail "usage: bash benches/spice.sh CORES OUT < LIST"
cores=$1
out=$2
[[ $cores =~ ^[1-9][0-9]*$ ]] || fail "CORES is $cores, not a whole number from 1"
mkdir -p "$out" || fail "cannot make $out"

# ---- the list ----
names=()
needs=()
cmds=()
declare -A seen=()
while read -r name need cmd; do
    [ -n "$name" ] || continue
    [[ $name =~ ^[A-Za-z0-9_.-]+$ ]] || fail "bench name '$name' is not a plain word"
    [[ $need =~ ^[1-9][0-9]*$ ]] && [ "$need" -le "$cores" ] \
        || fail "bench $name asks for ${need:-no} cores, not 1 to $cores"
    [ -n "$cmd" ] || fail "bench $name has no command"
    [ -z "${seen[$name]:-}" ] || fail "bench $name is listed twice"
    seen[$name]=1
    names+=("$name")
    needs+=("$need")
    cmds+=("$cmd")
done
total=${#names[@]}
[ "$total" -gt 0 ] || fail "no bench listed"

# ---- run while the cores last ----
declare -A index=()
declare -A began=()
free=$cores
next=0
ended=0
status=0
stop() {
    [ ${#index[@]} -eq 0 ] || kill "${!index[@]}" 2>/dev/null
    echo "benches/spice.sh: stopped; $ended of $total benches ended" >&2
    exit 130
}
trap stop INT TERM
while :; do
    while [ "$next" -lt "$total" ] && [ "${needs[next]}" -le "$free" ] && [ "$status" -ne 2 ]; do
        # word-split on purpose: one command and its arguments
        ${cmds[next]} > "$out/${names[next]}.log" 2>&1 < /dev/null &
        index[$!]=$next
        began[$!]=$SECONDS
        free=$((free - ${needs[next]}))
        next=$((next + 1))
    done
    [ ${#index[@]} -gt 0 ] || break
    pid=""
    wait -n -p pid "${!index[@]}"
    rc=$?
    [ -n "$pid" ] || fail "lost track of a bench (wait returned $rc)"
    i=${index[$pid]}
    ended=$((ended + 1))
    free=$((free + ${needs[i]}))
    echo "== ${names[i]}: exit $rc after $((SECONDS - ${began[$pid]})) s ($ended of $total)"
    cat "$out/${names[i]}.log"
    unset "index[$pid]" "began[$pid]"
    [ "$rc" -le "$status" ] || status=$rc
done
if [ "$next" -lt "$total" ]; then
    echo "benches/spice.sh: $((total - next)) benches not started after an exit 2: ${names[*]:next}" >&2
fi
exit "$status"
