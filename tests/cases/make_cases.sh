#!/bin/sh
# ---------------------------------------------------------------------------
# make_cases.sh
# Writes the raw test cases with ngspice into a build folder
# ---------------------------------------------------------------------------

set -eu
decks=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: make_cases.sh OUTPUT_FOLDER}
mkdir -p "$out"
cp "$decks"/*.sp "$out"/
cd "$out"

log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run one deck and check its raw files
run_deck() {
    deck=$1
    shift
    rm -f "$@"
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        cat "$log" >&2
        echo "make_cases: ngspice failed on $deck" >&2
        exit 1
    fi
    for raw in "$@"; do
        if [ ! -s "$raw" ]; then
            cat "$log" >&2
            echo "make_cases: $deck did not write $raw" >&2
            exit 1
        fi
    done
}

run_deck rc.sp rc_tran_binary.raw rc_tran_ascii.raw rc_ac_binary.raw \
    rc_ac_ascii.raw rc_multi.raw
run_deck thd_clean.sp thd_clean.raw
run_deck thd_distorted.sp thd_distorted.raw
run_deck function.sp function.raw
run_deck loop_pole_pair.sp loop_pole_pair.raw
run_deck model_open_loop.sp model_open_loop.raw
run_deck startup_rc.sp startup_rc.raw startup_dead.raw

# Truncated copy
# The cut at two thirds of the file lies well inside the data, and off the
# 8-byte value boundaries, so the reader must notice the missing bytes.
size=$(wc -c <rc_tran_binary.raw)
head -c $((size * 2 / 3 + 3)) rc_tran_binary.raw >rc_tran_truncated.raw
