#!/usr/bin/env bash
# gm/id and stage delay tables at the four corners, two runs at a time
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/sizing
mkdir -p "$out"
cd "$root"

for deck in gmid_lv stage_delay; do
  mkdir -p "$out/$deck"
  for pair in "tt ss_hot" "ss_cold ff_cold"; do
    for corner in $pair; do
      scripts/run_deck.sh "sizing/$deck.sp" "$corner" "$out/$deck/$corner" > "$out/$deck/$corner.figures" 2>&1 &
    done
    wait
  done
done

# collect, the ss_hot stage delay first
{
  for corner in ss_hot tt ss_cold ff_cold; do
    echo "# stage_delay $corner"
    cat "$out/stage_delay/$corner.figures"
    sed -n '/^begin table/,/^end table/p' "$out/stage_delay/$corner/run.log" | grep -vE '^(Doing|Using|Initial|Node|----|$)' | grep -E '^(begin|end|vctrl|[0-9])'
    echo
  done
  for corner in tt ss_hot ss_cold ff_cold; do
    echo "# gmid_lv $corner"
    cat "$out/gmid_lv/$corner.figures"
    sed -n '/^begin table/,/^end table/p' "$out/gmid_lv/$corner/run.log"
    echo
  done
} > "$out/tables.txt"
echo "$out/tables.txt"
