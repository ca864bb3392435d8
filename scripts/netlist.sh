#!/bin/sh
# Netlist xschem cells to build/netlist/<cell>.spice
#
# usage: scripts/netlist.sh CELL...
set -eu

if [ "$#" -eq 0 ]; then
    echo "usage: $0 CELL..." >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
output="$root/build/netlist"
mkdir -p "$output"

# Run xschem with a private home. It exits 1 without a netlist when the home
# has no .xschem folder, and CI may run with HOME unset or empty.
HOME="$root/build/xschem/home"
export HOME
mkdir -p "$HOME/.xschem"

# Check the tool
if ! command -v xschem >/dev/null 2>&1; then
    echo "netlist: xschem is not on PATH" >&2
    exit 1
fi

status=0
for cell in "$@"; do
    schematic="$root/xschem/$cell.sch"
    netlist="$output/$cell.spice"
    if [ ! -f "$schematic" ]; then
        echo "netlist: no schematic $schematic" >&2
        status=1
        continue
    fi

    # Write into a folder of this run only, then move the checked netlist in
    # place, so that runs started together never see each other's files and a
    # reader of the last netlist never finds it missing or half written
    scratch=$(mktemp -d "$output/.run.XXXXXX")
    written="$scratch/$cell.spice"

    # Keep undo in memory so that runs started together do not share undo files
    echo "netlist: $cell"
    failed=1
    if ! xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" --tcl 'set undo_type memory' \
            -o "$scratch" "$schematic"; then
        echo "netlist: xschem failed on $cell" >&2
    elif [ ! -s "$written" ]; then
        echo "netlist: xschem wrote no netlist for $cell" >&2
    elif ! grep -Eq "^\.subckt $cell( |\$)" "$written"; then
        echo "netlist: the netlist of $cell has no .subckt $cell" >&2
    elif grep -q "IS MISSING" "$written"; then
        echo "netlist: the netlist of $cell names a missing symbol:" >&2
        grep "IS MISSING" "$written" >&2
    else
        mv -f "$written" "$netlist"
        echo "netlist: wrote build/netlist/$cell.spice"
        failed=0
    fi

    # Remove the last netlist of a cell that failed, so that it cannot stay in use
    if [ "$failed" -ne 0 ]; then
        rm -f "$netlist"
        status=1
    fi
    rm -rf "$scratch"
done
exit $status
