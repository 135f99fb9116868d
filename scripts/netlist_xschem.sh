#!/usr/bin/env bash
# ------------------------------------------------------------------
#  netlist_xschem.sh   batch SPICE netlists of xschem leaf cells
# ------------------------------------------------------------------
set -u -o pipefail

kit=ihp-sg13g2
root=$(cd "$(dirname "$0")/.." && pwd)
out_dir=$root/build/xschem

fail() {
    echo "netlist_xschem: $*" >&2
    exit 1
}

[[ $# -gt 0 ]] || fail "usage: netlist_xschem.sh xschem/CELL.sch ..."
command -v xschem >/dev/null || fail "xschem not found on PATH"

# ------------------------------------------------------------------
#  Kit
# ------------------------------------------------------------------
# PDK_ROOT may name the folder that holds the kit or the kit itself.
pdk_root=${PDK_ROOT:-/opt/pdk}
if [[ -f $pdk_root/libs.tech/xschem/xschemrc && $(basename "$pdk_root") == "$kit" ]]; then
    pdk_root=$(dirname "$pdk_root")
fi
rc_file=$pdk_root/$kit/libs.tech/xschem/xschemrc
[[ -f $rc_file ]] || fail "no xschemrc for $kit under PDK_ROOT=$pdk_root"

if [[ -n ${PDK:-} && $PDK != "$kit" ]]; then
    echo "netlist_xschem: PDK=$PDK ignored, the cells are netlisted with $kit" >&2
fi
export PDK_ROOT=$pdk_root PDK=$kit
export PWD

# ------------------------------------------------------------------
#  Home for xschem
# ------------------------------------------------------------------
# xschem keeps its own files in $HOME/.xschem and stops without it.
# An unset or unwritable HOME is replaced by one under build/.
mkdir -p "$out_dir" || fail "cannot create $out_dir"
if [[ -z ${HOME:-} ]] || ! mkdir -p "$HOME/.xschem" 2>/dev/null || [[ ! -w $HOME/.xschem ]]; then
    export HOME=$root/build/xschem_home
    mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"
fi

# ------------------------------------------------------------------
#  Netlist each cell
# ------------------------------------------------------------------
status=0
for schematic in "$@"; do
    cell=$(basename "$schematic" .sch)
    netlist=$out_dir/$cell.spice
    log=$out_dir/$cell.log

    if [[ ! -f $schematic || $schematic != *.sch ]]; then
        echo "netlist_xschem: $schematic: no such schematic" >&2
        status=1
        continue
    fi

    # A netlist left from an earlier run must never pass for this one.
    rm -f "$netlist" "$netlist.bad" "$log"

    xschem -n -s -q -x -l "$log" --rcfile "$rc_file" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out_dir" -N "$cell.spice" "$schematic"
    code=$?

    # xschem closes stderr in batch mode, so its messages are read from the log.
    # Only the start-up lines are expected there.
    messages=$(grep -v -E '^(Using run time directory .*|Sourcing .* init file|)$' "$log" 2>/dev/null)
    [[ -f $log ]] || messages="no log written"

    problems=()
    [[ $code -eq 0 ]] || problems+=("xschem exited with status $code")
    [[ -z $messages ]] || problems+=("xschem reported problems")
    if [[ ! -s $netlist ]]; then
        problems+=("no netlist written")
    else
        grep -q -E "^\.subckt $cell( |$)" "$netlist" || problems+=("no .subckt $cell in $netlist")
        grep -q -E '^\.ends' "$netlist" || problems+=("no .ends in $netlist")
        if grep -q 'IS MISSING' "$netlist"; then
            problems+=("missing symbols in $netlist")
        fi
    fi

    if [[ ${#problems[@]} -gt 0 ]]; then
        for problem in "${problems[@]}"; do
            echo "netlist_xschem: $cell: $problem" >&2
        done
        [[ -z $messages ]] || printf '%s\n' "$messages" | sed 's/^/    /' >&2
        # Keep the netlist for reading, under a name that no bench includes.
        [[ ! -f $netlist ]] || mv -f "$netlist" "$netlist.bad"
        status=1
    else
        echo "netlist_xschem: $cell -> ${netlist#"$root"/}"
    fi
done

exit $status
