#!/usr/bin/env bash
# run one deck outside signoff: scripts/run_deck.sh DECK CORNER RUNDIR
# every leaf block in design/ goes into cells.spice, as under signoff; the levels
# (dll, controller, weaveedge) come in through the deck's own includes, which are
# inlined with $ROOT resolved so that d_cosim finds the compiled controller
set -euo pipefail
deck=$1
corner=${2:-tt}
rundir=${3:-runs/$(basename "$deck" .sp)/$corner}
root=$(cd "$(dirname "$0")/.." && pwd)

mkdir -p "$rundir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$rundir/.spiceinit"
for cell in "$root"/design/*.spice; do
  case $(basename "$cell") in
    weaveedge.spice|dll.spice|controller.spice) ;;
    *) cat "$cell" ;;
  esac
done > "$rundir/cells.spice"
{
  head -n 1 "$deck"
  python3 "$root/scripts/corner_header.py" "$corner"
  echo ".include cells.spice"
  sed -n 's/^options = "\(.*\)"/.options \1/p' "$root/signoff/weaveedge.toml"
  tail -n +2 "$deck" | python3 -c '
import re, sys
root = sys.argv[1]
pattern = re.compile(r"^\.include\s+\"?\$ROOT/([^\"\s]+)\"?", re.I)
def emit(lines):
    for line in lines:
        match = pattern.match(line)
        if match:
            with open(f"{root}/{match.group(1)}") as handle:
                emit(handle.read().splitlines(True))
        else:
            sys.stdout.write(line.replace("$ROOT", root))
emit(sys.stdin)
' "$root"
} > "$rundir/run.sp"

cd "$rundir"
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log || true
