Run time
========

Every simulation uses one ngspice thread, gear integration and reltol = 1e-4. The figures below
are user CPU seconds read with ``/usr/bin/time`` on this workplace's 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - CPU
     - Conditions
   * - osc deck at typical, 4 ns from the enable edge, started from the noise seeds
     - schematic
     - 87 s
     - ``signoff sim signoff/nincol.toml osc --corner tt``, machine otherwise idle, measured
       before the band bank and the coils were last retuned
   * - One frequency read started near its final amplitude (1.2 ns, 80 fC kick)
     - schematic
     - 23 s
     - ngspice alone, machine otherwise idle, same design state as the osc run
   * - One trimmed point at typical (trim at 25 C: 8 band runs, 8 detector runs, then one run of
       five vtune steps at 0 C, 1.71 V)
     - schematic
     - 903 s
     - ``python3 -m nincol.runs trimmed`` with the eight cores busy with a full signoff run

A frequency read with a kick is over the plan's 15 s, because the macro holds 68 MOS, 38 HBT and
58 poly resistor instances (plus the four HBTs of the mixer port), and ngspice takes about 1 ms
for each of the 4 Newton iterations of a 0.2 ps step. The trimmed bench has 18 points (12 corner
points and 6 mismatch samples), and the pn bench trims again at each corner, so a whole
``signoff run`` took 59 minutes on 8 cores (60 minutes for the spec check in the ``.ci/run`` of
commit 844f29b), against the 30 minutes that CI aims at. The trim
could read its detector at fewer current codes with a search, but it would then no longer read
what the tester reads.

The band runs of the trim hold vtune at 0 V for 1.3 ns, where the 0.4 ns settling and a 0.3 ns
reading window would do, so each band run could be about 0.6 ns shorter.
