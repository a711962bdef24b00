#!/bin/sh
# ==========================================================================
# standin.sh - signoff stand-in that echoes its arguments
# ==========================================================================
# usage: SIGNOFF="sh tests/cases/make/standin.sh" with STANDIN_DIR set
# Logs each call to STANDIN_DIR/calls.log, and any make variable of the
# command line that reached its environment to STANDIN_DIR/env.log. Exits
# with the number in STANDIN_DIR/exit_BENCH or exit_all, else 0.
dir=${STANDIN_DIR:?STANDIN_DIR is not set}
echo "$*" >> "$dir/calls.log"
echo "standin: $*"
for v in TEMP VIN CORNER SAMPLES; do
    if printenv "$v" > /dev/null; then
        echo "standin: $v=$(printenv "$v") in the environment"
        echo "$v=$(printenv "$v") | $*" >> "$dir/env.log"
    else
        echo "standin: $v not in the environment"
    fi
done
case " ${MAKEFLAGS:-} " in
    *" TEMP="*|*" VIN="*|*" CORNER="*|*" SAMPLES="*)
        echo "MAKEFLAGS=$MAKEFLAGS | $*" >> "$dir/env.log" ;;
esac
# sim CONFIG BENCH ...
bench=${3:-}
for f in "$dir/exit_$bench" "$dir/exit_all"; do
    [ -f "$f" ] && exit "$(cat "$f")"
done
exit 0
