Drawn edge combiner
===================

The edge combiner (``design/edge_combiner.spice``) is the first drawn block.
``layout/edge_combiner.py`` draws it with gdstk rectangles on the kit's
layers, with no PCell, generator or router, and ``make layout`` writes
``build/layout/edge_combiner.gds`` (no GDS is committed).
``signoff/edge_combiner.toml`` checks it alone: KLayout DRC, LVS and Magic
extraction (capacitance only) through signoff, and one specification row on
the extracted netlist at tt, ss_hot, ss_cold and ff_cold. ``make signoff``
runs it before the whole circuit. ``signoff extract signoff/edge_combiner.toml
edge_combiner`` writes the extracted netlist to
``build/extracted/edge_combiner.spice``.

.. figure:: edge_combiner_layout.png

   The drawn cell. ``python3 layout/plot_layout.py
   build/layout/edge_combiner.gds doc/edge_combiner_layout.png`` remakes the
   plot.

Floorplan
---------

From the bottom edge up:

* the 16 tap inputs, each on a Metal2 strip from the bottom edge to its gate
  bar. Each term has two Metal1 gate bars under the n-diffusion row: the upper
  one joins the four fingers of its t tap and the lower one the four fingers
  of its c tap.
* one row of n-diffusion holding the 32 term transistors. A term is its two
  series stacks, a-b and c-d, each device two 0.13 um fingers, in the finger
  order vss b s1 a node a s1 b vss d s2 c node c s2 d vss. Every combiner
  node's drains are shared by two fingers on a 0.38 um wide diffusion, the
  least that a contact allows between two gates, and terms of the same width
  share their vss diffusion. Three Metal2 tracks run over the row: vss, the
  stack midpoints s1 and s2, and the node, which joins the node's two terms.
  Substrate ties sit at the axis and at both ends.
* the pu_b bar (Metal1), under the pmos gates.
* the pmos pull-ups (two fingers on pu_b, shared drain) above their own
  node's terms, each with its 0.3/1 um keeper beside it and xmpu5 between
  the axis and xmpu3. The keepers' gates reach the vss track on Metal3, and
  xmpu5's gate reaches term 6's c8 bar on Metal3.
* the vdd rail (Metal1) on an n-well tie along the top edge.

Each node leaves on a Metal2 strip from its node track, through its pull-up's
drain, to the top edge, where the predrivers sit.

Symmetry
--------

The pb1/pb2 half lies left of x = 0 and the nb1/nb2 half is drawn as its
mirror image about x = 0: term 6 mirrors term 8, 14 mirrors 1, 10 mirrors 12
and 2 mirrors 4, pb2 mirrors nb1 and pb1 mirrors nb2, so the 60 ps end terms
(t14 with c15 on pb2, t1 with c2 on nb1) are twins. The pmos differ where the
schematic does: xmpu3 (5 um) and xmpu5 (3 um, gate c8) on nb1 face xmpu2
(7 um) on pb2.

Pins
----

Every port is a label on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pins
     - Layer
     - Where
   * - t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15
     - Metal2
     - bottom edge, under their terms
   * - pb1 pb2 nb1 nb2
     - Metal2
     - top edge, towards the predrivers (x = -14.0, -4.5, 4.5 and 14.0 um)
   * - pu_b
     - Metal1
     - the bar under the pmos gates, across the cell
   * - vdd
     - Metal1
     - the rail along the top edge
   * - vss
     - Metal2
     - the track across the n row, at y = 0.45 um

Area and checks
---------------

``signoff run signoff/edge_combiner.toml`` passes DRC and LVS (41 devices
and 23 ports match), and gives
``edge_combiner.area_um2`` = 427.16 um2, the cell's 37.08 by 11.52 um
bounding box. Magic extracts 66.5 fF of wiring in all
(``edge_combiner.wiring_fF``).

Node capacitance
----------------

``signoff sim signoff/edge_combiner.toml edge_combiner_caps --corner tt``
(``benches/edge_combiner_caps.sp``) pulls each combiner node from vdd to 0 in
40 ps with the terms and pull-ups off, and prints the charge it gives up over
vdd: for the combiner alone, and with both predrivers on the four nodes as in
``design/weaveedge.spice``. Its post prints Magic's wiring capacitance on the
node (every Cw on it in the extracted netlist). The figures below are from
that run on the extracted layout at tt (commit f06b830), and with ``--schematic`` on the
schematic, which no longer carries the former 5 fF wire estimate per node.
The other corners move them by at most 4 %.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (extracted)
     - Combiner, schematic
     - Combiner, extracted layout
     - With both predrivers, extracted layout
     - Budget
   * - pb1
     - 5.2 fF
     - 42.5 fF
     - 43.3 fF
     - 80.8 fF
     - 40 fF
   * - pb2
     - 6.3 fF
     - 54.8 fF
     - 55.3 fF
     - 92.8 fF
     - 40 fF
   * - nb1
     - 6.6 fF
     - 55.4 fF
     - 56.1 fF
     - 93.6 fF
     - 40 fF
   * - nb2
     - 5.2 fF
     - 42.5 fF
     - 43.3 fF
     - 80.8 fF
     - 40 fF

The drawn wiring adds less than 1 fF to the schematic without wire estimate,
because the drawn drains are smaller than the model's default junctions; with
the former 5 fF estimates the schematic carried about 4 fF more than the
layout. The combiner's own devices, the junctions and gate overlap of 24 um
(pb1, nb2) or 32 um (pb2, nb1) of stack transistors on four shared drains and
of the pull-ups and keeper, already put every node over the 40 fF budget, and
the two predrivers add 37.5 fF more to each node, because every node now
meets the same pass gates and first gate.

End-term row
------------

``end_term_hold`` (``benches/edge_combiner_term.sp``) drives the 60 ps end
terms from ideal taps through tap buffers, with the pull-ups on, and both
predrivers and 200 fF of bridge per output on the four nodes. The figure is
how long pb2 stays under half the supply (the predriver's threshold, 0.6 V
at 1.2 V) while t14 with c15 conducts, on the extracted layout, with a
minimum of 70 ps: one 60 ps tap interval and 10 ps for the predriver's
edges. The post reruns the same deck on the schematic, and nb1's dip under t1
with c2 is printed beside it. Figures from ``signoff run
signoff/edge_combiner.toml`` in the CI run of commit 49baf93 (extracted
layout, schematic in brackets):

.. list-table::
   :header-rows: 1

   * - Corner
     - pb2 under half the supply (row)
     - nb1 under half the supply
   * - tt
     - 97.2 ps (98.7)
     - 117.2 ps (119.2)
   * - ss_hot
     - 105.6 ps (106.4)
     - 134.1 ps (135.2)
   * - ss_cold
     - 101.1 ps (101.2)
     - 128.4 ps (128.9)
   * - ff_cold
     - 84.9 ps (86.3)
     - 98.8 ps (100.7)

The layout shortens the dips by 0.2 to 2.5 ps. nb1's dips are wider because its
pull-up is the weaker 5 um xmpu3, as the schematic intends.

Planted fault
-------------

``tests/faults/layout_term_wrong_tap.patch`` swaps the gate bars of the last
two fingers of every term in the script, so that the c-d stack takes its t
tap at the node like the a-b stack. The terms still conduct in their
windows, and LVS catches it (the ``[[fault]]`` of
``signoff/edge_combiner.toml``, ``fails = "lvs"``).
