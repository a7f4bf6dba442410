#!/bin/sh
# Pad plate capacitance from Magic
# Usage: scripts/pad_cap.sh [OUTPUT_FOLDER]
# Extracts sky130_ef_io__analog_minesd_pad from the kit's layout, capacitance to substrate only, and
# prints the pad's two nets as figures. Magic's files go to OUTPUT_FOLDER, or to a temporary folder
# that is removed afterwards.
set -eu

: "${PDK_ROOT:?PDK_ROOT is not set}"
cell=sky130_ef_io__analog_minesd_pad
layouts="$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag"
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
for needed in "$layouts/$cell.mag" "$rcfile"; do
    [ -f "$needed" ] || { echo "pad_cap: missing $needed" >&2; exit 1; }
done
command -v magic >/dev/null || { echo "pad_cap: magic is not on the PATH" >&2; exit 1; }

# pick the working folder
if [ $# -ge 1 ]; then
    work=$(cd "$1" && pwd) || { echo "pad_cap: no folder $1" >&2; exit 1; }
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# coupling is left out: this drops the core-side wiring's coupling to the pad ring's VDDIO and
# VSSIO buses, so the figures are less than the pad's capacitance in a pad ring
cat > "$work/pad_cap.tcl" <<TCL
drc off
path search +$layouts
load $cell -dereference
extract path $work
extract no all
extract do capacitance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o $work/$cell.spice
quit -noprompt
TCL
echo "pad_cap: extracting $cell in $work" >&2
(cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" pad_cap.tcl > magic.log 2>&1) || {
    echo "pad_cap: magic failed, see $work/magic.log" >&2; exit 1; }

# sum the capacitors on each pad net
awk -v cell="$cell" '
    function farad(text,    unit, scale) {
        unit = substr(text, length(text)); scale = 1
        if (unit == "f") scale = 1e-15; else if (unit == "p") scale = 1e-12
        if (scale != 1) text = substr(text, 1, length(text) - 1)
        return text * scale
    }
    /^C/ { for (k = 2; k <= 3; k++) if ($k == "P_PAD" || $k == "P_CORE") total[$k] += farad($4); found = 1 }
    END {
        if (!found || total["P_PAD"] <= 0 || total["P_CORE"] <= 0) {
            print "pad_cap: no capacitors on P_PAD and P_CORE in the extraction" > "/dev/stderr"; exit 1
        }
        printf "pad_plate_ff = %.1f\n", total["P_PAD"] * 1e15
        printf "core_plate_ff = %.1f\n", total["P_CORE"] * 1e15
        printf "pad_total_ff = %.1f\n", (total["P_PAD"] + total["P_CORE"]) * 1e15
    }' "$work/$cell.spice"
