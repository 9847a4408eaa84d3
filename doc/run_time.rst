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

Readings from the operating point
---------------------------------

Every tester and bench reading now runs from the operating point at its own vtune and codes,
kicked near the final amplitude (design notes, readings taken while vtune settled). A frequency
reading stops at 0.4 ns and an amplitude or detector reading at 0.8 ns, where the old runs
stepped vtune inside one run and waited 0.4 to 0.5 ns after each step. The 25 C trim is now 16
frequency readings and 16 detector readings (two vtune ends for each current code), 19.2 ns in
all against 31.2 ns, and the trimmed rows are five readings of 0.8 ns. On a quiet machine a
0.4 ns reading takes about 8 s of CPU. In a whole run a trimmed point now takes 11.6 minutes of
wall time, against 16.9 minutes in the signoff run of commit ecc05fb.

Whole run
---------

The ``make signoff`` of commit d26b663 ran alone on the machine: the layout, the core's
configuration (under a minute) and the macro's. It took 59.6 minutes of wall time and 320
minutes of user CPU, and the macro's spec check took 3475 s. The table gives the wall time of
each run folder, from its first to its last file, which is close to the CPU time of its one
ngspice thread, because every simulation has a core to itself. With eight simulations at once
each one runs about 2.4 times slower than alone (a 0.4 ns reading takes 8 s alone and about 19 s
in the run).

.. list-table:: Wall time per run folder, make signoff of commit d26b663, extracted core
   :header-rows: 1

   * - Bench
     - Points
     - Mean per point
     - Longest
     - Sum
     - First start
   * - trimmed
     - 18
     - 11.6 min
     - 14.0 min
     - 208 min
     - 0 min
   * - pn
     - 3
     - 24.8 min
     - 29.5 min
     - 74 min
     - 25 min
   * - volts
     - 3
     - 5.3 min
     - 6.9 min
     - 16 min
     - 24 min
   * - band
     - 3
     - 3.2 min
     - 4.4 min
     - 10 min
     - 0 min
   * - osc
     - 3
     - 1.9 min
     - 2.6 min
     - 6 min
     - 0 min
   * - startup
     - 1
     - 5.2 min
     - 5.2 min
     - 5 min
     - 24 min
   * - pushing
     - 1
     - 0.9 min
     - 0.9 min
     - 1 min
     - 29 min

Signoff starts the benches in the order of the locked rows, so the pn bench starts after every
trimmed point, 25 minutes in, and sets the end of the run. Within it the 25 C trim took 12
minutes and the two sets of 11 injections about 16 minutes (fast). The plan's 60 minutes is met
with little to spare in this run, but the ``.ci/run`` of commit 12e6ad6 on a clean clone with an
empty HOME took 65.9 minutes (353 minutes of user CPU, the macro's spec check 3817 s), where the
last pn point ran 30 minutes from 28 minutes in. The plan's 60 minutes is therefore not held, and
it is listed in signoff/pending with the specification's aim of 30 minutes. The injection runs
(1.6 ns each from the operating point) are the next lever.

Earlier runs
------------

.. list-table:: Whole runs
   :header-rows: 1

   * - Run
     - Core
     - Wall time
     - User CPU
   * - .ci/run of the first cut
     - schematic
     - 82 min
     - 466 min
   * - .ci/run of commit bb3ed40
     - schematic
     - 47 min
     - 287 min
   * - .ci/run of commit 7b176d6
     - extracted
     - 72 min
     - 436 min
   * - make signoff of commit d26b663
     - extracted
     - 60 min
     - 320 min
   * - .ci/run of commit 12e6ad6
     - extracted
     - 66 min
     - 353 min

The extracted core costs more per step than the schematic, because Magic's netlist keeps one
transistor per finger (31 sg13_lv instances where the schematic has 10) and adds 241 fF of
wiring capacitance. The osc bench at tt took 87 s of CPU on the schematic and 118 s on the
extracted core (doc/layout.rst). Before the readings were taken from the operating point, each
trimmed point repeated a trim of 8 band runs of 1.9 ns and 8 detector runs of 2 ns, about 90% of
its cost.
