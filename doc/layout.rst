Drawn core
==========

The Colpitts core (``nincol_core``) is drawn by ``layout/nincol_core.py`` with the kit's PCells
of the SG13_dev library and the kit's npn13G2, and ``make layout`` writes
``build/gds/nincol_core.gds`` with ``$PYTHON_EXE``. The GDS is rebuilt in CI and never committed.
``layout/plot_core.py`` draws ``doc/figures/core_layout.png`` from it.

.. image:: figures/core_layout.png
   :width: 240

Floorplan
---------

The p half is drawn at negative x and mirrored about the differential axis for the n half, so
the pair, C1, C2, the varactors, their gate resistors and the bank capacitors are mirror images.
From the top:

- the 2 pF collector decoupling (36 by 36 um cap_cmim, vcc on TopMetal1, gnd on Metal5), with
  C2 of each side beside it and the xp and xn ports on C2's top plate,
- the pair, Q1 and Q2 side by side 1.8 um apart across the axis, with C1 at the outer end of
  each and the emp and emn ports on Metal5 between the emitter and C1,
- the base bar of each side on TopMetal1, 2 um wide, with the bp and bn ports at its middle,
- one row of caps under each bar with their top plates strapped to it (bank LSB nearest the
  axis, then the two other bank caps, then the high and low varactor segments),
- the varactor transistors under their caps, each with its gate resistor and a substrate tie,
- the three band switches straddling the axis, one row each, with the pull-downs on the p side,
- the six 40 um bank bias resistors on the axis, and the vtune, vvarlow, vvarhigh and gnd rails
  at the bottom edge.

The band switches use 8.5 um fingers, since their gates sit at DC and the gate resistance does
not load the tank. The varactor fingers are 4 um (low segment) and 3.5 um (high segment) with the
gate contacted at both ends, which gives the gate resistance of 2 um fingers contacted at one end
with half the instances.

Routes
------

Every RF route from a coil port to its devices stays within 15 um, and the script fails if one
does not. Its printed lengths run from the port label along the route to the device terminal.

.. list-table:: Routes from the coil ports (make layout)
   :header-rows: 1

   * - Port
     - Device
     - Length
   * - bp, bn
     - pair base
     - 7.9 um
   * - bp, bn
     - C1
     - 4.7 um
   * - bp, bn
     - bank caps, LSB to MSB
     - 14.1, 8.6, 1.7 um
   * - bp, bn
     - varactor caps, high and low segment
     - 4.1, 14.3 um
   * - emp, emn
     - pair emitter, C1
     - 2.6, 1.0 um
   * - xp, xn
     - C2
     - 0 um

Extraction gives capacitance only, so each route's inductance is estimated at 0.5 pH per um and
carried in ``circuits/nincol.spice`` beside the coil it extends. The base route is taken at its
longest (14.3 um, 7.2 pH) and the emitter route at 2.6 um (1.3 pH), each with the series
resistance of a Q of 20 at 62 GHz, our estimate for TopMetal1 at that width with skin effect.
Each coil is drawn to its tank inductance less the route, so LB is 24 pH for a total of 31.2 pH
and LE is 8.7 pH for 10 pH.

Checks
------

``signoff run signoff/nincol_core.toml`` runs the kit's KLayout DRC deck on one thread, Magic's
extraction with netgen's LVS, and the capacitance extraction that every bench then simulates.
On the commit that added the layout it reported no DRC violation, an LVS match of 37 devices and
15 ports, 241 fF of wiring capacitance and an area of 11,396 um2 (78.7 by 144.8 um). Antenna
and density rules are not run (the core is not a finished tile). The core bench, with the
extracted core alone, its coils, a bench tail current and bench bias, reads a tank amplitude of
0.960 V at slow, 1.053 V at tt and 1.046 V at fast (core_oscillates, extracted, with the route
resistance).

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
