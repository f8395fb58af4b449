#!/usr/bin/env bash
# gm/id and stage delay tables at the four corners, two runs at a time
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/sizing
mkdir -p "$out"
cd "$root"

for deck in stage_delay gmid_lv; do
  mkdir -p "$out/$deck"
  for pair in "ss_hot ff_cold" "tt ss_cold"; do
    for corner in $pair; do
      scripts/run_deck.sh "sizing/$deck.sp" "$corner" "$out/$deck/$corner" > "$out/$deck/$corner.figures" 2>&1 &
    done
    wait
  done
done

figure() {
  sed -n "s/^$2 = //p" "$out/stage_delay/$1.figures" | head -n 1
}

# the loaded stage at full control at ss_hot comes first, the plan rests on it
{
  echo "stage_delay_full_ss_hot_ps = $(figure ss_hot stage_delay_full_ps)"
  echo "stage_delay_least_ff_cold_ps = $(figure ff_cold stage_delay_least_ps)"
  echo
  for corner in ss_hot tt ss_cold ff_cold; do
    echo "# stage_delay $corner"
    cat "$out/stage_delay/$corner.figures"
    sed -n '/^begin table/,/^end table/p' "$out/stage_delay/$corner/run.log" | grep -E '^(begin|end|vctrl_v|[0-9])'
    echo
  done
  for corner in tt ss_hot ss_cold ff_cold; do
    echo "# gmid_lv $corner"
    cat "$out/gmid_lv/$corner.figures"
    sed -n '/^begin table/,/^end table/p' "$out/gmid_lv/$corner/run.log" | grep -E '^(begin|end|vgs_v|vsg_v|[0-9])'
    echo
  done
} > "$out/tables.txt"
head -n 2 "$out/tables.txt"
echo "tables in $out/tables.txt"
