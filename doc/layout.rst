Drawn core
==========

The Colpitts core (``nincol_core``) is drawn by ``layout/nincol_core.py`` with the kit's PCells
of the SG13_dev library and the kit's npn13G2, and ``make layout`` writes
``build/gds/nincol_core.gds`` with ``$PYTHON_EXE``. The GDS is rebuilt in CI and never committed.
``layout/plot_core.py`` draws ``doc/figures/core_layout.png`` from the routed cell
(``$PYTHON_EXE layout/plot_core.py build/gds/nincol_core_routed.gds doc/figures/core_layout.png``).

.. image:: figures/core_layout.png
   :width: 240

Floorplan
---------

The p half is drawn at negative x and mirrored about the differential axis for the n half, so
the pair, C1, C2, the varactors, their gate resistors and the bank capacitors are mirror images.
From the top:

- the 2 pF collector decoupling (36 by 36 um cap_cmim, vcc on TopMetal1, gnd on Metal5), with
  C2 (11 by 11 um) of each side beside it and the xp and xn ports on C2's top plate,
- the pair, Q1 and Q2 (Nx 8) side by side 2.2 um apart across the axis, with C1 (10 by 10 um) at
  the outer end of each and the emp and emn coil ports between the emitter and C1,
- the base bar of each side on TopMetal1, 2 um wide, with the bp and bn coil ports on it,
- one row of caps under each bar with their top plates strapped to it (bank LSB nearest the
  axis, then the two other bank caps, then the high and low varactor segments),
- the varactors in two rows across the axis under the bank caps, the p and n devices of each
  segment side by side on one Metal2 strap, with the strap feed resistor on the axis above them,
- the three band switches straddling the axis, one row each with the MSB at the top, nearest
  its cap, and the pull-downs on the p side,
- the six 40 um bank bias resistors on the axis, and the vtune, vvarlow, vvarhigh and gnd rails
  at the bottom edge.

The band switches use 8.5 um fingers, since their gates sit at DC and the gate resistance does
not load the tank. The varactor fingers are 4 um (low segment) and 3.5 um (high segment) with the
gate contacted at both ends, which gives the gate resistance of 2 um fingers contacted at one end
with half the instances.

Each varactor segment's p and n devices share one strap, so their differential current closes
across the axis in about 5 um of Metal2 as wide as the devices are tall. The two straps meet on
a Metal3 line down the axis, and vtune reaches that line through one rppd of about 200 ohm, so
the vtune line carries DC only. Before the redraw each side's strips reached the other side only
through a 0.6 um Metal2 drop of about 75 um and the bottom rail (design review D1).

Routes and the route tree
-------------------------

Extraction gives capacitance only, so a route inside the core would be one ideal node in every
run. Every RF terminal of a device is therefore a port of the core (49 of them besides the
supplies, pins and biases), and the routes between them are drawn in a second cell,
``nincol_core_routed``, which places the core and draws the base bars, the collector and emitter
straps, C2's ground stub, the bank lines from each cap to its switch, the varactor gate routes
and straps, and the strap tie. The core cell alone is what signoff checks; the routed cell is
written to ``build/gds/nincol_core_routed.gds`` for the picture.

The script records every route it draws as a straight segment between two nodes of the tree,
with its drawn length, width and layer, and writes ``circuits/nincol_routes.spice`` from them
through ``nincol/routes.py``. Each segment gets its partial self-inductance, the exact mutual
inductance of two parallel filaments of its length at the bar's geometric mean distance
0.2235 (w + t) (Grover, Inductance Calculations, the straight rectangular bar), and its
resistance at 62 GHz with the current one skin depth deep, never below DC, with the metal's
temperature coefficient. Every pair of parallel segments, in one half or across the axis, is
coupled by a K element where |k| is at least 0.001. Metal thicknesses and sheet resistances are
the SG13G2 Process Specification's typical values (sections 2.13 and 2.16). Vias are not
carried, and the decoupling cap's plates are taken as an ideal return. A base or cap strap taps
the bar at its middle, and the four base and collector risers of the pair each land on their
own node, so the pair's base and collector are small meshes rather than single branches.

The file is generated and committed. ``make routes`` (part of ``make test`` in CI) fails when
the committed file differs from a fresh one. ``make bracket`` writes trees with every inductance
at 0.5 and 2 times its estimate and runs the band bench at typical on each.

The plan budgets each route from a coil port to a device at 15 um. The script prints the drawn
length along the tree from each coil port to each device terminal; every one is within it except
the low varactor segment's cap, 19.0 um from bp (measured to the middle of its strap; the old
table measured to the nearest edge). The bank lines (15.7 to 37.7 um of Metal3 from cap to switch)
and the low segment's gate route (36.6 um) are longer than the plan wants, which the bank's
redraw (design review D4) is to remove.

Checks
------

``signoff run signoff/nincol_core.toml`` runs the kit's KLayout DRC deck on one thread, Magic's
extraction with netgen's LVS, and the capacitance extraction that every bench then simulates.
In the ``.ci/run`` of commit c7e9ba5 it reported no DRC violation, an LVS match with the 49 RF
ports of the core, 211.6 fF of wiring capacitance and an area of 11,829 um2 (78.7 by 150.3 um).
Antenna and density rules are not run (the core is not a finished tile). Signoff checks the core
cell only. The routes cell above it is checked outside CI by ``make routes-drc``, which runs the
kit's three KLayout decks (front end, back end and the maximal rule set) on ``nincol_core_routed``
and fails on any item. Its first run found 26 TopVia1 cuts too close to the TopMetal1 edge and
744 via cuts in large arrays at the small-array space (doc/notes.rst); after the via helper was
mended it found none, on the tree of commit 4105eeb.

The core bench, with the extracted core alone, its route tree, its coils, a bench tail current of
22 mA and bench bias, reads a tank amplitude of 0.892 V at slow, 0.983 V at tt and 0.988 V at fast
at band 4 and vtune 0.6 V (core_oscillates), and, started from a small kick and read after
2.4 ns, 0.647, 0.714 and 0.651 V at band 7 and vtune 0, the lossiest state (core_band7, a
project row), in the same run. The LEE chokes of 300 pH (400 pH before the tail's headroom change
of commit 4105eeb) are part of that bench.

The planted layout fault ``varactor_gate_rail`` drops the high segment's gate resistor on the
low segment's Metal3 rail, and LVS catches it.

Effect of extraction
--------------------

Magic's netlist keeps one transistor per finger, so the core carries 31 sg13_lv transistors
where the schematic has 10, and its wiring adds 13.2 fF per base node (6.2 fF of it to ground)
where the schematic assumed 3 fF. The table gives the osc bench at tt (``signoff sim`` of the
osc bench, band 4, vtune 0.6 V) on the way to the drawn core.

.. list-table:: Osc bench at tt, band 4, vtune 0.6 V
   :header-rows: 1

   * - Core
     - Frequency
     - Amplitude
     - User CPU
   * - schematic, with the 3 fF wire loads (CI run of commit bb3ed40)
     - 62.62 GHz
     - not read
     - not read
   * - schematic without wire loads, switches and varactors at the drawn finger counts
     - 62.74 GHz
     - 1.08 V
     - 87 s
   * - extracted, first drawing with 2 um switch and varactor fingers, 34 pH
     - 60.19 GHz
     - 1.00 V
     - 163 s
   * - extracted, drawn finger counts, 34 pH
     - 60.01 GHz
     - 1.01 V
     - 118 s
   * - extracted, 24 pH coil and 7.2 pH route without its resistance
     - 62.00 GHz
     - 1.20 V
     - 152 s
   * - extracted, 24 pH coil and 7.2 pH route at a Q of 20 (signoff run of commit ecc05fb)
     - 62.26 GHz
     - 1.08 V
     - 150 s

The last two lines share the machine with other runs, so their CPU times read high. The lossless
route first raised the amplitude by a tenth, which the route's resistance takes back.
