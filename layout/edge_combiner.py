#!/usr/bin/env python3
"""Draws the edge combiner of design/edge_combiner.spice into build/layout/edge_combiner.gds."""
import pathlib

import gdstk

# the kit's layers (libs.tech/klayout/tech/sg13g2.map); a label is the text purpose 25 of its metal
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)

# rules in um: contact, its spacing, active around it, contact to gate, gate length, poly end cap
CW, CS, CA, CG, L, CAP = 0.16, 0.18, 0.07, 0.11, 0.13, 0.18
END, MID = CA + CW + CG, 2 * CG + CW          # source/drain widths at a row's ends and between gates
GAP = 0.21                                    # between two diffusions

# one term: the two series stacks a-b and c-d of the schematic, fingers from the axis outwards
# (s1 is the a-b midpoint, s2 the c-d one; A is the t tap, B the complementary c tap)
TERM_NETS = ["vss", "s1", "node", "s1", "vss", "s2", "node", "s2"]
TERM_GATES = "BAABABBA"
# (node, t tap, c tap, finger width) from the axis outwards, each half a list of rows that share diffusion;
# the mirror images are 6-8, 14-1, 10-12 and 2-4
HALVES = {
    -1: [[("pb2", "t6", "c8", 3.0)], [("pb2", "t14", "c15", 5.0)], [("pb1", "t10", "c12", 3.0), ("pb1", "t2", "c4", 3.0)]],
    +1: [[("nb1", "t8", "c10", 3.0)], [("nb1", "t1", "c2", 5.0)], [("nb2", "t12", "c14", 3.0), ("nb2", "t4", "c6", 3.0)]],
}
# pull-up on each node, two fingers on pu_b: (u of its diffusion, finger width); its keeper lies outside it
PULLUPS = {"pb2": (3.84, 3.5), "pb1": (13.34, 3.5), "nb1": (3.84, 2.5), "nb2": (13.34, 3.5)}
PU5 = (0.90, 1.5)                             # xmpu5 on nb1, gate c8, between the axis and xmpu3
KEEPER_GAP, KW, KL = 0.34, 0.3, 1.0           # keeper: 0.3/1 um, one finger

Y_TRACK = {"vss": 0.45, "s": 1.25, "node": 2.55}  # M2 tracks over the n row
Y_BAR = {"A": -0.265, "B": -0.655}            # centres of the two gate bars under the n row
Y_PIN = -1.3                                  # bottom edge, where the tap inputs arrive
YP = 5.78                                     # bottom of the pmos diffusions
Y_TIE = 9.62                                  # bottom of the n-well tie under the vdd rail
TOP = Y_TIE + 0.36 + 0.24                     # top edge: the well around the tie


def snap(v):
    return round(v / 0.005) * 0.005


class Half:
    """Draws with u measured from the axis outwards; x = side * u."""

    def __init__(self, cell, side):
        self.cell, self.side = cell, side

    def box(self, layer, u1, u2, y1, y2):
        x1, x2 = sorted((snap(self.side * u1), snap(self.side * u2)))
        self.cell.add(gdstk.rectangle((x1, snap(y1)), (x2, snap(y2)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, u, y, size):
        self.box(layer, u - size / 2, u + size / 2, y - size / 2, y + size / 2)

    def label(self, layer, text, u, y):
        self.cell.add(gdstk.Label(text, (snap(self.side * u), snap(y)), layer=layer[0], texttype=25))

    def cuts(self, u, y1, y2, horizontal=False):
        """A line of contacts centred in [y1, y2] (or along u), as many as fit."""
        n = int((y2 - y1 - CW + CS) / (CW + CS) + 1e-6)
        first = (y1 + y2) / 2 - (n * (CW + CS) - CS) / 2
        for k in range(n):
            at = first + k * (CW + CS) + CW / 2
            self.square(CONT, *((at, u) if horizontal else (u, at)), CW)

    def column(self, u, y1, y2):
        """Contacts on a source/drain from y1 to y2 (its diffusion edges) and the M1 strip over them."""
        self.cuts(u, y1 + CA, y2 - CA)
        self.box(M1, u - CW / 2, u + CW / 2, y1 + CA - 0.05, y2 - CA + 0.05)

    def via1(self, u, y, vertical=True):
        """A via from M1 onto M2, with its M1 end caps along a vertical strip or a horizontal bar."""
        self.square(V1, u, y, 0.19)
        a, b = (0.105, 0.145) if vertical else (0.145, 0.105)
        self.box(M1, u - a, u + a, y - b, y + b)

    def via2(self, u, y):
        self.square(V2, u, y, 0.19)
        self.square(M2, u, y, 0.38)
        self.square(M3, u, y, 0.29)

    def wire(self, layer, u1, y1, u2, y2, width=0.2):
        """A straight M2 or M3 wire between two via centres, with 0.05 beyond each via."""
        e = 0.095 + 0.05
        if y1 == y2:
            self.box(layer, min(u1, u2) - e, max(u1, u2) + e, y1 - width / 2, y1 + width / 2)
        else:
            self.box(layer, u1 - width / 2, u1 + width / 2, min(y1, y2) - e, max(y1, y2) + e)

    def fingers(self, u0, y0, w, lengths):
        """A row of fingers: returns the centres of its sources/drains and of its gates, and its end."""
        sd, gates, u = [u0 + CA + CW / 2], [], u0 + END
        for k, length in enumerate(lengths):
            gates.append(u + length / 2)
            self.box(POLY, u, u + length, y0 - CAP, y0 + w + CAP)
            u += length
            sd.append(u + CG + CW / 2)
            u += END if k == len(lengths) - 1 else MID
        self.box(ACTIV, u0, u, y0, y0 + w)
        return sd, gates, u

    def gate_contact(self, u, y, length=L):
        """A contact on a gate at height y, with its poly pad (and the finger's poly down or up to it)."""
        self.box(POLY, u - max(length, CW + 2 * CA) / 2, u + max(length, CW + 2 * CA) / 2, y - 0.15, y + 0.15)
        self.square(CONT, u, y, CW)


def draw_n_row(h, rows):
    """The terms, their gate bars and pins, and the M2 tracks.

    Returns {node: u span of its track, and "c8": u of the c8 pin if in this half}, and the half's width."""
    u, spans = 0.15 + GAP, {}
    tracks = {("vss", Y_TRACK["vss"]): [0.0]}     # net: [u of its vias] on one track, from the axis tie on
    for row in rows:
        w = row[0][3]
        gates = TERM_GATES * len(row)
        sd, gate_u, end = h.fingers(u, 0.0, w, [L] * len(gates))
        for k, centre in enumerate(sd):
            term, net = row[min(k // 8, len(row) - 1)], TERM_NETS[k % 8]
            name = {"node": term[0], "s1": term[1] + "s1", "s2": term[1] + "s2"}.get(net, "vss")
            h.column(centre, 0.0, w)
            y = Y_TRACK["s" if net.startswith("s") else net]
            h.via1(centre, y)
            tracks.setdefault((name, y), []).append(centre)
        for g, bar in zip(gate_u, gates):             # each finger down to its bar
            h.box(POLY, g - L / 2, g + L / 2, Y_BAR[bar], 0.0)
            h.gate_contact(g, Y_BAR[bar])
        for t, term in enumerate(row):
            for bar, net, pin in (("A", term[1], 4), ("B", term[2], 3)):
                us = [g for k, g in enumerate(gate_u[8 * t:8 * t + 8]) if TERM_GATES[k] == bar]
                h.box(M1, min(us) - 0.13, max(us) + 0.13, Y_BAR[bar] - 0.105, Y_BAR[bar] + 0.105)
                g = gate_u[8 * t + pin]
                h.via1(g, Y_BAR[bar], vertical=False)
                h.wire(M2, g, Y_BAR[bar], g, Y_PIN + 0.145)
                h.label(M2, net, g, Y_PIN + 0.1)
                if net == "c8":                        # up on M3 to xmpu5 in the other half
                    h.via2(g, Y_PIN + 0.3)
                    spans["c8"] = g
        u = end + GAP
    tracks["vss", Y_TRACK["vss"]].append(u + 0.15)
    for (name, y), us in tracks.items():
        h.wire(M2, min(us), y, max(us), y)
        if name in ("pb1", "pb2", "nb1", "nb2"):
            spans[name] = (min(us), max(us))
    tap(h, u, 0.0, 3.0)
    return spans, u + 0.30 + 0.03


def tap(h, u0, y1, y2):
    """A substrate tie: p+ diffusion with contacts, tied to the vss track."""
    h.box(ACTIV, u0, u0 + 0.30, y1, y2)
    h.box(PSD, u0 - 0.03, u0 + 0.33, y1 - 0.03, y2 + 0.03)
    h.column(u0 + 0.15, y1, y2)
    h.via1(u0 + 0.15, Y_TRACK["vss"])


def pmos_pair(h, u0, w):
    """Two pmos fingers on a shared drain, their sources tied up to the vdd rail."""
    sd, gates, end = h.fingers(u0, YP, w, [L, L])
    for u in sd:
        h.column(u, YP, YP + w)
    for u in sd[::2]:
        h.box(M1, u - CW / 2, u + CW / 2, YP + w - CA, Y_TIE + 0.1)
    return sd, gates, end


def draw_p_row(h, node, spans):
    """A node's pull-up (gates on the pu_b bar below), its keeper, and the node's way to the top edge."""
    u0, w = PULLUPS[node]
    sd, gates, end = pmos_pair(h, u0, w)
    for g in gates:
        h.box(POLY, g - L / 2, g + L / 2, YP - 0.265, YP)
        h.gate_contact(g, YP - 0.265)
    drain = sd[1]
    assert spans[node][0] <= drain <= spans[node][1], f"the {node} pull-up lies beyond its track"
    h.via1(drain, YP + w / 2)
    h.wire(M2, drain, Y_TRACK["node"], drain, TOP - 0.145)
    h.label(M2, node, drain, TOP - 0.1)
    # keeper: drain towards the pull-up, gate to vss through M3 from the vss track
    k0 = end + KEEPER_GAP
    ksd, kg, _ = h.fingers(k0, YP + 0.1, KW, [KL])
    h.square(CONT, ksd[0], YP + 0.25, CW)
    h.via1(ksd[0], YP + 0.25)
    h.square(M1, ksd[0], YP + 0.25, 0.31)
    h.wire(M2, ksd[0], YP + 0.25, drain, YP + 0.25)
    h.square(CONT, ksd[1], YP + 0.25, CW)
    h.box(M1, ksd[1] - CW / 2, ksd[1] + CW / 2, YP + 0.12, Y_TIE + 0.1)
    h.box(POLY, kg[0] - KL / 2, kg[0] + KL / 2, YP + 0.1 + KW, YP + 0.1 + KW + 0.355)
    stack(h, kg[0], YP + 0.1 + KW + 0.355, KL)
    h.wire(M3, kg[0], Y_TRACK["vss"], kg[0], YP + 0.1 + KW + 0.355)
    h.via2(kg[0], Y_TRACK["vss"])
    return drain


def stack(h, u, y, length):
    """Gate contact at the top of a gate, with vias up to M3."""
    h.gate_contact(u, y, length)
    h.square(M1, u, y, 0.31)
    h.via1(u, y)
    h.via2(u, y)


def draw_pu5(h, c8, node):
    """xmpu5 on nb1, gate c8: two fingers whose gates join in poly above the shared drain, tied to the node at u."""
    u0, w = PU5
    sd, gates, _ = pmos_pair(h, u0, w)
    h.via1(sd[1], YP + w / 2)
    h.wire(M2, sd[1], YP + w / 2, node, YP + w / 2)
    y = YP + w + 0.355
    for g in gates:
        h.box(POLY, g - L / 2, g + L / 2, YP + w, y + 0.15)
    h.box(POLY, gates[0] - L / 2, gates[1] + L / 2, y - 0.15, y + 0.15)
    stack(h, sd[1], y, 0.3)
    h.wire(M3, sd[1], y, -c8, y)                  # c8 comes up from the P half's term
    h.wire(M3, -c8, y, -c8, Y_PIN + 0.3)


def main():
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell("edge_combiner")
    halves = {side: Half(cell, side) for side in HALVES}
    spans, drains, half_width = {}, {}, 0.0
    for side, rows in HALVES.items():
        found, width = draw_n_row(halves[side], rows)
        spans |= found
        half_width = max(half_width, width)
        for node in sorted({term[0] for row in rows for term in row}):
            drains[node] = draw_p_row(halves[side], node, spans)
    draw_pu5(halves[1], spans["c8"], drains["nb1"])
    # axis tie, shared wells and rails, across both halves
    h = halves[1]
    tap(h, -0.15, 0.0, 3.0)
    span = max(u0 for u0, _ in PULLUPS.values()) + END + 1.5 * L + MID + 0.13  # past the outermost pull-up gate
    h.box(M1, -span, span, YP - 0.37, YP - 0.16)
    h.label(M1, "pu_b", 0.0, YP - 0.265)
    h.box(NWELL, -half_width, half_width, YP - 0.38, TOP)
    h.box(PSD, -half_width, half_width, YP - 0.30, Y_TIE - 0.04)
    h.box(ACTIV, -half_width + 0.24, half_width - 0.24, Y_TIE, Y_TIE + 0.36)
    h.cuts(Y_TIE + 0.18, -half_width + 0.24 + CA, half_width - 0.24 - CA, horizontal=True)
    h.box(M1, -half_width + 0.24, half_width - 0.24, Y_TIE, Y_TIE + 0.36)
    h.label(M1, "vdd", 0.0, Y_TIE + 0.18)
    h.label(M2, "vss", 0.0, Y_TRACK["vss"])
    out = pathlib.Path(__file__).resolve().parents[1] / "build" / "layout" / "edge_combiner.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
