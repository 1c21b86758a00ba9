#!/bin/sh
set -u

if [ $# -ne 2 ]; then
    echo "usage: sh xschem/netlist.sh NAME|PATH.sch OUTDIR" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
case $1 in
    *.sch) schematic=$1 ;;
    *) schematic=$here/$1.sch ;;
esac
name=$(basename "$schematic" .sch)
mkdir -p "$2" || exit 1
out=$(cd "$2" && pwd)
netlist=$out/$name.spice

if [ ! -f "$schematic" ]; then
    echo "netlist.sh: $schematic not found" >&2
    exit 1
fi
if ! command -v xschem >/dev/null 2>&1; then
    echo "netlist.sh: xschem not found" >&2
    exit 1
fi

# xschem's own folder
if [ -z "${HOME:-}" ]; then
    HOME=$(mktemp -d)
    export HOME
fi
mkdir -p "$HOME/.xschem" || exit 1

# TOP_IS_SUBCKT=0 gives xschem's default, with the top cell's .subckt and .ends commented out
top=${TOP_IS_SUBCKT:-1}
log=$(mktemp)
rm -f "$netlist"

# without -r xschem closes stdout and stderr when they are not a terminal, and its errors are lost
xschem -n -s -q -x -r --rcfile "$here/xschemrc" \
    --tcl "set undo_type memory; set top_is_subckt $top" \
    -o "$out" -N "$name.spice" "$schematic" >"$log" 2>&1 </dev/null
status=$?

failed=0
if [ $status -ne 0 ]; then
    echo "netlist.sh: xschem exited with $status" >&2
    failed=1
fi
if grep -iE "error|not found|cannot|can not|couldn't" "$log" >&2; then
    failed=1
fi
grep -i "warning" "$log" >&2
if [ ! -s "$netlist" ]; then
    echo "netlist.sh: no netlist written to $netlist" >&2
    failed=1
elif grep "IS MISSING" "$netlist" >&2; then
    failed=1
fi
rm -f "$log"

if [ $failed -ne 0 ]; then
    rm -f "$netlist"
    exit 1
fi
