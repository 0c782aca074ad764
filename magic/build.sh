#!/bin/sh
# Usage: magic/build.sh CELL OUT_DIR [SIZES]
set -e
cell=$1
mkdir -p "$2"
out=$(cd "$2" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "$3" ]; then
    HVLIB_SIZES=$(cd "$(dirname "$3")" && pwd)/$(basename "$3")
    export HVLIB_SIZES
fi
export HVLIB_OUT="$out"
rm -f "$out/$cell.gds" "$out/$cell.lef"
cd "$out"
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/cells/$cell/$cell.tcl" > "$cell.magic.log" 2>&1 < /dev/null

# Magic exits 0 after a script error, so judge by its log and outputs
if grep -q "Magic rule error\|Error parsing" "$cell.magic.log"; then
    grep "Magic rule error\|Error parsing" "$cell.magic.log" | sort -u >&2
    echo "magic/build.sh: $cell failed, see $out/$cell.magic.log" >&2
    exit 1
fi
for view in gds lef; do
    if [ ! -s "$out/$cell.$view" ]; then
        echo "magic/build.sh: $cell wrote no $view, see $out/$cell.magic.log" >&2
        exit 1
    fi
done
