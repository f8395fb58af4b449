"""Rerun this run's edge combiner term deck on the schematic, to print its dips beside the extracted ones.

Prints pb2_dip_schematic_ps and nb1_dip_schematic_ps (figures, not rows).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
folder = Path(os.environ["SIGNOFF_DIR"])
deck = (folder / "run.sp").read_text()
if ".include cells.spice" not in deck:
    sys.exit("edge_combiner_term_post: run.sp does not include cells.spice")
(folder / "schematic.sp").write_text(deck.replace(".include cells.spice", f'.include "{ROOT}/design/edge_combiner.spice"'))
done = subprocess.run(["ngspice", "-b", "schematic.sp"], cwd=folder, capture_output=True, text=True)
(folder / "schematic.log").write_text(done.stdout + done.stderr)
for name in ("pb2_dip_ps", "nb1_dip_ps"):
    found = re.search(rf"^{name} = (\S+)", done.stdout, re.M)
    if done.returncode or not found:
        sys.exit(f"edge_combiner_term_post: no {name} on the schematic; see {folder}/schematic.log")
    print(f"{name.replace('_ps', '_schematic_ps')} = {found[1]}")
