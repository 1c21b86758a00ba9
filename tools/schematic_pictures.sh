#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/doc/schematics}
cells="ensil_iref ensil_bias ensil_core ensil_out"

if ! command -v xschem >/dev/null 2>&1; then
    echo "schematic_pictures: xschem not found" >&2
    exit 1
fi
if [ -z "${HOME:-}" ]; then
    HOME=$(mktemp -d)
    export HOME
fi
mkdir -p "$HOME/.xschem" "$out" || exit 1

failed=0
for cell in $cells; do
    picture=$out/$cell.svg
    log=$(mktemp)
    rm -f "$picture"

    # -r keeps stderr open, and xschem exits 0 on a missing symbol, so the log and the picture are read instead
    xschem -x -q -r --rcfile "$root/xschem/xschemrc" \
        --tcl "set undo_type memory; set dark_colorscheme 0" \
        --svg --plotfile "$picture" "$root/xschem/$cell.sch" >"$log" 2>&1 </dev/null
    status=$?

    # the kit's fet_drc and mim_drc hooks read a vectored name such as M3[9:0] as a Tcl command and
    # report it on every load; the drawing is not affected
    if [ $status -ne 0 ]; then
        echo "schematic_pictures: xschem exited with $status on $cell" >&2
        failed=1
    fi
    if grep -iE "error|not found|cannot|can not|couldn't|missing" "$log" >&2; then
        failed=1
    fi
    if [ ! -s "$picture" ] || ! grep -q "</svg>" "$picture"; then
        echo "schematic_pictures: no picture written to $picture" >&2
        rm -f "$picture"
        failed=1
    fi
    rm -f "$log"
done
exit $failed
