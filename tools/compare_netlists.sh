#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# compare_netlists.sh  leaf netlists of a revision against the present ones
# ---------------------------------------------------------------------------
# Usage: tools/compare_netlists.sh [REV]      (REV defaults to f432a21)
# Netlists the five leaf schematics as they stood at REV (git show into
# build/compare_netlists/REV/old) and as they stand in the work tree (into
# .../new), then runs Netgen LVS on each pair with the kit's setup. Exits 1
# unless every cell's netlists match uniquely: a missing netlist, a Netgen
# crash, a report without its final result or with property errors all fail.
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
REV=${1:-f432a21}
CELLS="hb_core hb_start hb_sum hb_pd hb_dist"
SETUP=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/netgen/sky130A_setup.tcl

fail() { echo "compare_netlists: $*" >&2; exit 1; }

cd "$ROOT" || fail "no repository at $ROOT"
command -v xschem >/dev/null || fail "xschem not found"
command -v netgen >/dev/null || fail "netgen not found"
[ -f "$SETUP" ] || fail "no Netgen setup at $SETUP"
SHA=$(git rev-parse --verify --quiet "$REV^{commit}") || fail "no revision $REV"

OUT=build/compare_netlists/$REV
rm -rf "$OUT"
mkdir -p "$OUT/old" "$OUT/new" "$OUT/home/.xschem"

# xschem batch netlisting wants $HOME/.xschem; the cell's own .sym beside it sets the pin order
netlist() {   # netlist DIR CELL SCHEMATIC
    HOME=$ROOT/$OUT/home xschem --rcfile xschemrc -n -s -q -x \
        --tcl 'set undo_type memory; set top_is_subckt 1' -o "$1" -N "$2.spice" "$3" \
        > "$1/$2.xschem.log" 2>&1
    grep -qi "^\.subckt $2 " "$1/$2.spice" 2>/dev/null || fail "xschem wrote no subcircuit $2 into $1 (see $1/$2.xschem.log)"
}

# device lines of a netlist, continuation lines joined
devices() { sed -e ':a' -e '$!N; s/\n+/ /; ta' -e 'P; D' "$1" | grep -ciE '^[xmrcqd][^ ]* '; }

bad=0
for cell in $CELLS; do
    git show "$SHA:xschem/$cell.sch" > "$OUT/old/$cell.sch" 2>/dev/null || fail "no xschem/$cell.sch at $REV"
    git show "$SHA:xschem/$cell.sym" > "$OUT/old/$cell.sym" 2>/dev/null || fail "no xschem/$cell.sym at $REV"
    netlist "$OUT/old" "$cell" "$OUT/old/$cell.sch"
    netlist "$OUT/new" "$cell" "xschem/$cell.sch"

    report=$OUT/$cell.out
    (cd "$OUT" && netgen -batch lvs "old/$cell.spice $cell" "new/$cell.spice $cell" "$SETUP" "$cell.out") \
        > "$OUT/$cell.netgen.log" 2>&1
    status=$?
    n_old=$(devices "$OUT/old/$cell.spice")
    n_new=$(devices "$OUT/new/$cell.spice")
    final=$(grep -E '^Final result:' "$report" 2>/dev/null | tail -1)
    if [ $status -ne 0 ]; then
        verdict="FAIL (netgen exit $status, see $OUT/$cell.netgen.log)"
    elif [ -z "$final" ]; then
        verdict="FAIL (no final result in $report)"
    elif [ "$final" != "Final result: Circuits match uniquely." ]; then
        verdict="FAIL ($final)"
    elif grep -qiE 'property errors|mismatch' "$report"; then
        verdict="FAIL (property errors or mismatches in $report)"
    else
        verdict="match uniquely"
    fi
    printf '%-9s old %3s devices, new %3s devices: %s\n' "$cell" "$n_old" "$n_new" "$verdict"
    [ "$verdict" = "match uniquely" ] || bad=1
done

if [ $bad -ne 0 ]; then
    echo "compare_netlists: some cells of the work tree do not match $REV" >&2
    exit 1
fi
echo "compare_netlists: every cell matches $REV uniquely"
