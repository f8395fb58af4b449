#!/usr/bin/env python3
"""Estimated area of each block from its netlist, calibrated on the drawn edge combiner.

block_areas.py [OUT.rst] writes the table that the datasheet includes (doc/block_areas.rst).
"""
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
DRAWN_COMBINER_UM2 = 427.16
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# levels that only join blocks, and the controller, whose area comes from the flow
LEVELS = ("weaveedge", "dll")
LOGIC = ("controller",)


class NetlistError(ValueError):
    pass


def value(text, params):
    """A SPICE number or a {expression} of the subcircuit's parameters, in SI units."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b", lambda m: f"({m.group(1)}*{SCALE[m.group(2)]})",
                            text[1:-1])
        try:
            return float(eval(expression, {"__builtins__": {}}, dict(params)))
        except Exception:
            raise NetlistError(f"cannot evaluate {text}") from None
    match = re.fullmatch(r"([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)([fpnum]?)", text, re.I)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def read_subcircuits(folder=DESIGN):
    cells = {}
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise NetlistError(f"no netlists in {folder}")
    for path in paths:
        stack = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                stack.append(words[1])
                cells[words[1]] = {"defaults": defaults, "lines": []}
            elif words[0].lower() == ".ends":
                if not stack:
                    raise NetlistError(f"{path.name}: .ends without .subckt")
                stack.pop()
            elif stack and words[0][0].lower() == "x":
                cells[stack[-1]]["lines"].append(words)
    return cells


def device_um2(words, params):
    """Footprint of one device: each finger's width plus end caps by its gate pitch."""
    args = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
    kind = [w for w in words[1:] if "=" not in w][-1]
    known = {k: value(v, params) for k, v in params.items()}
    if kind.startswith("sg13_lv_"):
        width = value(args["w"], known) * 1e6
        length = value(args["l"], known) * 1e6
        fingers = value(args.get("ng", "1"), known)
        return fingers * (width / fingers + 0.6) * (length + 0.6)
    if kind == "cap_cmim":
        return (value(args["w"], known) * 1e6 + 1.2) * (value(args["l"], known) * 1e6 + 1.2)
    if kind == "rppd":
        return (value(args["w"], known) * 1e6 + 0.8) * (value(args["l"], known) * 1e6 + 1.6)
    return None


def raw_area(cells, name, params=None):
    cell = cells[name]
    params = {**cell["defaults"], **(params or {})}
    total = 0.0
    # plain c and r elements are wire-load estimates and take no area
    for words in cell["lines"]:
        if words[0][0].lower() != "x":
            continue
        area = device_um2(words, params)
        if area is not None:
            total += area
            continue
        child = [w for w in words[1:] if "=" not in w][-1]
        if child not in cells:
            raise NetlistError(f"{name}: unknown subcircuit {child}")
        total += raw_area(cells, child, dict(w.split("=", 1) for w in words if "=" in w))
    return total


def blocks(cells):
    """Leaf blocks under the top levels, with how many of each the macro holds."""
    counts = Counter()
    loose = 0.0
    for level in LEVELS:
        for words in cells[level]["lines"]:
            nodes = [w for w in words[1:] if "=" not in w]
            child = nodes[-1]
            if child in LEVELS or child in LOGIC:
                continue
            if child in cells:
                counts[child] += 1
            else:
                loose += device_um2(words, {}) or 0.0
    return counts, loose


def main(argv):
    cells = read_subcircuits()
    factor = DRAWN_COMBINER_UM2 / raw_area(cells, "edge_combiner")
    counts, loose = blocks(cells)
    rows = []
    for name, count in sorted(counts.items(), key=lambda item: -raw_area(cells, item[0]) * item[1]):
        if name == "edge_combiner":
            rows.append((name, count, DRAWN_COMBINER_UM2, "drawn"))
        else:
            rows.append((name, count, factor * raw_area(cells, name) * count, "estimated"))
    rows.append(("dummy gates in the dll", 1, factor * loose, "estimated"))
    total = sum(area for _, _, area, _ in rows)
    lines = [
        ".. generated by scripts/block_areas.py from design/*.spice; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - instances",
        "     - area (um2)",
        "     - source",
    ]
    for name, count, area, source in rows:
        lines += [f"   * - {name}", f"     - {count}", f"     - {area:.0f}", f"     - {source}"]
    instances = sum(count for _, count, _, _ in rows[:-1])
    lines += ["   * - analog blocks in all", f"     - {instances}", f"     - {total:.0f}", "     - drawn and estimated"]
    text = "\n".join(lines) + "\n"
    note = (f"\nThe estimate takes each finger as its width plus 0.6 um by its length plus 0.6 um, "
            f"each MIM capacitor and resistor with a 0.6 to 0.8 um border, and scales the sum by "
            f"{factor:.2f}, the ratio of the drawn edge combiner to the same rule.\n")
    out = Path(argv[1]) if len(argv) > 1 else None
    if out:
        out.write_text(text + note)
    else:
        sys.stdout.write(text + note)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        sys.exit(f"block_areas: {error}")
