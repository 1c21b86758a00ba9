#!/bin/sh
set -u

if [ $# -ne 2 ]; then
    echo "usage: sh layout/magic.sh CELL OUTDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
cell=$1
mkdir -p "$2" || exit 1
out=$(cd "$2" && pwd)
script=$root/layout/$cell.tcl
rc=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
log=$out/$cell.magic.log

if [ ! -f "$script" ]; then
    echo "magic.sh: $script not found" >&2
    exit 1
fi
if [ ! -f "$rc" ]; then
    echo "magic.sh: no Magic setup of ihp-sg13g2 under PDK_ROOT ('${PDK_ROOT:-}')" >&2
    exit 1
fi

# the script writes CELL.gds into the folder it runs in, where the cells it places already lie
rm -f "$out/$cell.gds" "$out/$cell.mag"
(cd "$out" && magic -dnull -noconsole -rcfile "$rc" "$script") >"$log" 2>&1 </dev/null
status=$?
if [ $status -ne 0 ] || [ ! -s "$out/$cell.gds" ]; then
    tail -20 "$log" >&2
    echo "magic.sh: Magic wrote no $cell.gds (exit $status), see $log" >&2
    rm -f "$out/$cell.gds"
    exit 1
fi
if grep -E "^(Error|ERROR)|invalid command name|can't read|no such" "$log" >&2; then
    echo "magic.sh: errors in $log" >&2
    rm -f "$out/$cell.gds"
    exit 1
fi

# Magic leaves EXTBlock out of rppd
python3 "$root/tools/extblock.py" "$out/$cell.gds" || { rm -f "$out/$cell.gds"; exit 1; }
