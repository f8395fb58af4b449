"""Each term's dip on its combiner node and the pulse that the predriver makes of it.

A term pulls its combiner node low for about its two taps' interval; the
predriver that carries the node turns the dip into a high pulse on dp or dn.
Widths are taken at one level (half the supply) on both nodes.
"""
from dataclasses import dataclass

import numpy as np

from .edges import crossings
from .waveform import MeasurementError

# lobe: (combiner node, index of the term's dip among the node's dips in one pulse)
TERMS = {1: ("nb1", 0), 2: ("pb1", 0), 3: ("nb2", 0), 4: ("pb2", 0),
         5: ("nb1", 1), 6: ("pb1", 1), 7: ("nb2", 1), 8: ("pb2", 1)}
NODES = ("pb1", "pb2", "nb1", "nb2")
# a predriver passes a dip 200 to 235 ps after it starts at typical under mismatch, more than the
# 207 to 240 ps between the dips that it carries, so the pulse before on the same output can start
# after the dip does. each pulse goes to the latest dip that starts at least DELAY_MIN before it,
# and to none if that dip starts over DELAY_MAX before it
DELAY_MIN = 100e-12
DELAY_MAX = 400e-12


@dataclass
class Term:
    lobe: int
    node: str
    output: str
    dip: float
    passed: float


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise MeasurementError("a node holds too few samples or a length unlike time's")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a node holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    return time, value


def excursions(time, value, level, below=True):
    """(start, stop) of every whole excursion below (or above) level, in time order.

    An excursion cut by either end of the window is left out.
    """
    time, value = _check(time, value)
    enters = crossings(time, value, level, rising=not below)
    leaves = crossings(time, value, level, rising=below)
    found = []
    for start in enters:
        later = leaves[leaves > start]
        if later.size:
            found.append((float(start), float(later[0])))
    return found


def output_of(node, pol_high):
    """dp carries the p nodes while pol_q is high and the n nodes while it is low; dn the others."""
    if node not in NODES:
        raise MeasurementError(f"unknown combiner node {node!r}")
    return "dp" if (node[0] == "p") == pol_high else "dn"


def terms(time, nodes, outputs, level, pol_high):
    """Dip width and passed width of the eight terms of one pulse.

    nodes maps pb1, pb2, nb1 and nb2 to their samples, outputs maps dp and dn;
    each node must dip exactly twice in the window. passed is the width of the
    pulse on the term's predriver output that goes to its dip, and 0 where none
    does.
    """
    dips = {}
    for node in NODES:
        if node not in nodes:
            raise MeasurementError(f"no samples of combiner node {node}")
        found = excursions(time, nodes[node], level, below=True)
        if len(found) != 2:
            raise MeasurementError(f"{node} dips {len(found)} times under {level:.3g} V, 2 expected")
        dips[node] = found
    pulses = {}
    for output in ("dp", "dn"):
        if output not in outputs:
            raise MeasurementError(f"no samples of predriver output {output}")
        pulses[output] = excursions(time, outputs[output], level, below=False)

    passed = {}
    for output in ("dp", "dn"):
        fed = sorted((dips[node][index][0], lobe) for lobe, (node, index) in TERMS.items()
                     if output_of(node, pol_high) == output)
        for a, b in pulses[output]:
            earlier = [(start, lobe) for start, lobe in fed if start <= a - DELAY_MIN]
            if earlier and a - earlier[-1][0] <= DELAY_MAX:
                passed.setdefault(earlier[-1][1], b - a)

    result = []
    for lobe, (node, index) in sorted(TERMS.items()):
        start, stop = dips[node][index]
        result.append(Term(lobe, node, output_of(node, pol_high), stop - start, passed.get(lobe, 0.0)))
    return result


def slots(time, output, level):
    """Gaps between successive pulses of one predriver output, at level."""
    pulses = excursions(time, output, level, below=False)
    return [b[0] - a[1] for a, b in zip(pulses[:-1], pulses[1:])]


def narrowest(sets):
    """Per lobe, the narrowest dip and the narrowest passed width over several pulses' terms."""
    if not sets:
        raise MeasurementError("no pulse's terms to compare")
    dip, passed = {}, {}
    for found in sets:
        if sorted(term.lobe for term in found) != sorted(TERMS):
            raise MeasurementError("a pulse lacks some of the eight terms")
        for term in found:
            dip[term.lobe] = min(dip.get(term.lobe, np.inf), term.dip)
            passed[term.lobe] = min(passed.get(term.lobe, np.inf), term.passed)
    return dip, passed


def pulse_figures(windows, column, level):
    """Figures and notes of the terms of several pulses.

    windows holds one Waveform per pulse; column(name) gives the column of
    pb1 to nb2, dp, dn and pol_q. Per lobe the narrowest dip and passed width
    over the pulses, the narrowest of all, and the narrowest slot on dp and dn.
    """
    sets, gaps, notes = [], [], []
    for number, window in enumerate(windows, start=1):
        pol = window[column("pol_q")]
        pol_high = bool(np.interp(0.5 * (window.time[0] + window.time[-1]), window.time, pol) > level)
        nodes = {node: window[column(node)] for node in NODES}
        outputs = {output: window[column(output)] for output in ("dp", "dn")}
        found = terms(window.time, nodes, outputs, level, pol_high)
        sets.append(found)
        for output in ("dp", "dn"):
            gaps.extend(slots(window.time, outputs[output], level))
        notes.append(f"pulse {number} (pol_q {'high' if pol_high else 'low'}): dips "
                     + " ".join(f"{t.dip * 1e12:.0f}" for t in found) + " ps, passed "
                     + " ".join(f"{t.passed * 1e12:.0f}" for t in found) + " ps (lobes 1 to 8)")
    dip, passed = narrowest(sets)
    figures = {}
    for lobe in sorted(TERMS):
        figures[f"dip_{lobe}_ps"] = dip[lobe] * 1e12
        figures[f"passed_{lobe}_ps"] = passed[lobe] * 1e12
    figures["dip_min_ps"] = min(dip.values()) * 1e12
    figures["passed_min_ps"] = min(passed.values()) * 1e12
    if not gaps:
        raise MeasurementError("no slot between two predriver pulses")
    figures["slot_min_ps"] = min(gaps) * 1e12
    return figures, notes
