"""Print the wiring capacitance on each combiner node in this run's netlist (the sum of Magic's Cw elements on it)."""
import os
from collections import Counter

NODES = ("pb1", "pb2", "nb1", "nb2")
found = Counter()
with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
    for words in map(str.split, netlist):
        if words and words[0].startswith("Cw"):
            for node in {*words[1:3]} & {*NODES}:
                found[node] += float(words[3])
for node in NODES:
    print(f"{node}_wiring_ff = {found[node] * 1e15:.4g}")
