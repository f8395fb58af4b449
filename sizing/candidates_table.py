#!/usr/bin/env python3
"""Usage: python3 sizing/candidates_table.py RUN_LOG"""
import sys

CANDIDATES = ["d", "a", "b", "c"]


def rows(log):
    found = {}
    for line in open(log):
        if line.startswith("cand_row "):
            f = line.split()
            vals = [float(v) for v in f[4:]]
            found[(f[1], f[2], float(f[3]))] = {x: vals[2 * i:2 * i + 2] for i, x in enumerate(CANDIDATES)}
    return found


def main(log):
    found = rows(log)
    points = sorted({k[0] for k in found if k[1] == "nom" and k[0] not in ("0", "9")}, key=float)
    head = "cand least_ps full_ps " + " ".join(f"d{p} st{p} y{p}" for p in points) + \
        " rise_fall_max_ps vctrl_60ps_v st_60ps y_60ps"
    # per stage: delay in ps, static and 200 ps step sensitivity in fs/mV, so 19 fs/mV is 0.3 ps/mV on ck15
    print("begin table stage candidates, per stage: delay ps, static and 200 ps step sensitivity fs/mV")
    print(head)
    for x in CANDIDATES:
        def delay(key):
            r = found.get(key, {}).get(x)
            return None if not r or min(r) <= 0 else 0.5e12 * (r[0] + r[1])

        def sens(v, kind):
            a = found.get((v, kind, 0.015), {}).get(x)
            b = found.get((v, kind, -0.015), {}).get(x)
            if not a or not b or min(a + b) <= 0:
                return None
            return 1e15 * 0.5 * ((a[0] + a[1]) - (b[0] + b[1])) / 30
        fmt = lambda v, n=1: "nan" if v is None else f"{v:.{n}f}"
        cells = [x, fmt(delay(("0", "nom", 0.0))), fmt(delay(("9", "nom", 0.0)))]
        table = []
        rf = 0.0
        for p in points:
            d, st, y = delay((p, "nom", 0.0)), sens(p, "static"), sens(p, "step")
            cells += [fmt(d), fmt(st, 0), fmt(y, 0)]
            table.append((float(p), d, st, y))
            r = found.get((p, "nom", 0.0), {}).get(x)
            if r and min(r) > 0:
                rf = max(rf, 1e12 * abs(r[0] - r[1]))
        cells.append(fmt(rf))
        lock = None
        for (v0, d0, s0, y0), (v1, d1, s1, y1) in zip(table, table[1:]):
            if None in (d0, d1, s0, s1, y0, y1):
                continue
            if (d0 - 60) * (d1 - 60) <= 0 and d0 != d1:
                t = (d0 - 60) / (d0 - d1)
                lock = (v0 + t * (v1 - v0), s0 + t * (s1 - s0), y0 + t * (y1 - y0))
                break
        cells += ["nan"] * 3 if lock is None else [f"{lock[0]:.3f}", f"{lock[1]:.0f}", f"{lock[2]:.0f}"]
        print(" ".join(cells))
    print("end table")


if __name__ == "__main__":
    main(sys.argv[1])
