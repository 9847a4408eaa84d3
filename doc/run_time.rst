Run time
========

Every simulation uses one ngspice thread, gear integration and reltol = 1e-4, and most of its
cost is per time step and per device. A profile of the osc bench at typical put 52.8 s of its
67.6 s in device evaluation over 65,123 solver iterations. Per device and iteration an sg13_lv
MOS costs about 11.8 us, an npn13G2 6.2 us and an rppd 1.9 us, while a cap_cmim costs next to
nothing (small decks of each device alone). So the first lever was fewer instances where copies
never separate, and the pessimistic single mismatch draw that this gives an always-on group.

.. list-table:: Instances per block (HBT, MOS, resistors, capacitors)
   :header-rows: 1

   * - Block
     - First cut
     - Now
   * - Tail
     - 18, 41, 21, 2
     - 5, 13, 8, 2
   * - Detector
     - 7, 0, 9, 8
     - 6, 0, 8, 7
   * - Bias
     - 6, 18, 15, 9
     - 4, 18, 17, 7
   * - Buffer
     - 5, 1, 5, 3
     - 5, 1, 5, 3
   * - Core
     - 2, 8, 8, 12
     - 2, 10, 10, 15 (schematic), 2, 31, 10, 15 (extracted)

The osc bench at typical (4 ns from the noise seeds) fell from 98 to 66 s of user CPU with the
smaller tail and detector on the first-cut core, both measured side by side under the same load.
The resized core, with two varactor segments, took it back up by about a quarter.

Whole run
---------

The signoff run of commit 6e84b7d ran with about ten simulations on the eight cores, because
design runs shared the machine. The table gives the wall time of each run folder, from its first
to its last file, which is close to the CPU time of its one ngspice thread.

.. list-table:: Wall time per run folder, signoff run of commit 6e84b7d, schematic
   :header-rows: 1

   * - Bench
     - Points
     - Mean per point
     - Longest
     - Sum
   * - trimmed
     - 18
     - 17.6 min
     - 20.1 min
     - 318 min
   * - pn, stopped at its first .noise run
     - 3
     - 14.3 min
     - 15.3 min
     - 43 min
   * - band
     - 3
     - 7.5 min
     - 9.3 min
     - 22 min
   * - volts
     - 3
     - 6.0 min
     - 8.6 min
     - 18 min
   * - startup
     - 1
     - 6.2 min
     - 6.2 min
     - 6 min
   * - osc
     - 3
     - 2.0 min
     - 2.8 min
     - 6 min
   * - pushing
     - 1
     - 1.2 min
     - 1.2 min
     - 1 min

The whole run took 71 minutes of wall time and 357 minutes of user CPU, with the pn bench
starting only after 40 minutes. The trimmed bench holds most of it, because each of its 18
points repeats the 25 C trim of 16 runs (8 band runs of 1.3 ns and 8 detector runs of 2 ns)
before the 3.2 ns run of the rows, and benches share no results. The pn bench is the longest
single command (the trim, a tuning curve, two sets of 11 injections of 1.6 ns and their
``.noise`` runs), so it is given 45 minutes. In the runs we made, signoff started the benches in
the order of the locked rows whatever their order in the configuration, so the pn bench started
after most trimmed points and set the end of the run. On an otherwise idle machine the ``.ci/run`` of commit bb3ed40, with the pn bench mended, took
47 minutes of wall time and 287 minutes of user CPU, of which the spec check of the macro took
46 minutes. That is inside the plan's 60 minutes, and the specification's aim of 30 minutes is
missed and listed in signoff/pending.

Extracted core
--------------

Magic's netlist of the drawn core keeps one transistor per finger, 31 sg13_lv instances where the
schematic has 10, and adds 241 fF of wiring capacitance. The osc bench at tt took
87 s of CPU on the schematic and 118 s on the extracted core (doc/layout.rst). The signoff run of
commit ecc05fb, with the extracted core and two band-bench runs of another worktree sharing the
machine for about ten minutes, gave the wall times below.

.. list-table:: Wall time per run folder, signoff run of commit ecc05fb, extracted core
   :header-rows: 1

   * - Bench
     - Points
     - Mean per point
     - Longest
     - Sum
   * - trimmed
     - 18
     - 16.9 min
     - 19.4 min
     - 304 min
   * - pn
     - 3
     - 23.4 min
     - 25.3 min
     - 70 min
   * - band
     - 3
     - 7.5 min
     - 9.5 min
     - 23 min
   * - volts
     - 3
     - 5.5 min
     - 6.8 min
     - 16 min
   * - osc
     - 3
     - 2.5 min
     - 3.2 min
     - 8 min
   * - startup
     - 1
     - 6.0 min
     - 6.0 min
     - 6 min
   * - pushing
     - 1
     - 0.8 min
     - 0.8 min
     - 1 min

The spec check of the macro took 68 minutes of wall time (4078 s), and the core's own
configuration takes under a minute. The sum is about 430 minutes of CPU, so eight cores need at
least 54 minutes even when fully packed, and the pn bench, which signoff started 42 minutes into
the run, set the end. The plan's 60 minutes is missed and listed in signoff/pending with the
30 minute aim. The trimmed bench is the lever left, because each of its 18 points repeats the
25 C trim, which is about 90% of its cost.
