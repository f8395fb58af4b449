#!/usr/bin/env python3
"""Print the model-library lines of one corner of signoff/weaveedge.limits.toml.

Decks run outside signoff include this header in place of the one signoff
writes, so block work and the sizing tables see the same corners.
"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "weaveedge.limits.toml"

PROCESS_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RES = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner, mismatch=False, seed=1):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    mos = PROCESS_MOS[corner["process"]] + ("_mismatch" if mismatch else "")
    lines = [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {RES[corner.get('res', 'typ')]}",
        f".lib {models}/cornerCAP.lib {CAP[corner.get('cap', 'typ')]}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def case_header(process, vdd, temp, res="typ", cap="typ", mismatch=False, seed=1):
    """The same lines for a point that is not one of the sign-off corners."""
    for value, known in ((process, PROCESS_MOS), (res, RES), (cap, CAP)):
        if value not in known:
            raise ValueError(f"unknown model corner {value}; known: {', '.join(known)}")
    corner = {"process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}
    return header(corner, mismatch, seed)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: corner_header.py CORNER [--mismatch] [--seed N]")
    table = corners()
    name = argv[1]
    if name not in table:
        sys.exit(f"unknown corner {name}; known: {', '.join(table)}")
    seed = int(argv[argv.index("--seed") + 1]) if "--seed" in argv else 1
    sys.stdout.write(header(table[name], "--mismatch" in argv, seed))


if __name__ == "__main__":
    main(sys.argv)
