#!/usr/bin/env bash
# run one deck outside signoff: scripts/run_deck.sh DECK CORNER RUNDIR
# the deck instantiates cells by name, as under signoff; every leaf block in design/ is
# included, and the top level is left to the deck's own .include as under signoff
set -euo pipefail
deck=$1
corner=${2:-tt}
rundir=${3:-runs/$(basename "$deck" .sp)/$corner}
root=$(cd "$(dirname "$0")/.." && pwd)

mkdir -p "$rundir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$rundir/.spiceinit"
for cell in "$root"/design/*.spice; do
  case $(basename "$cell") in
    weaveedge.spice|dll.spice) ;;
    *) cat "$cell" ;;
  esac
done > "$rundir/cells.spice"
{
  head -n 1 "$deck"
  python3 "$root/scripts/corner_header.py" "$corner"
  echo ".include cells.spice"
  tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
} > "$rundir/run.sp"

cd "$rundir"
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log || true
