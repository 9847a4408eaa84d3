Run time
========

The run-time budget is counted in units of one reference reading, so that it holds on a slower
machine of this kind and on 2 cores: the whole ``.ci/run`` within 365 units, and each command
bench's longest run within half of its ``minutes``, which is never past 45.

The reference reading
---------------------

The unit is the CPU of one reading: the pn bench's tuning-curve reading at vtune 0 at typical, as
commit 78dc36a ran it, on the route tree with one R and L for each segment (band 4, current code
2, reltol 1e-4, 0.4 ns from the operating point, under the benches' KLU options).
``make reference-reading`` runs it three times alone and prints the median. On the 8-core Intel
Xeon at 2.00 GHz on which issue 18 was seen it took 32.8 s of CPU. On this machine, right after
the ``.ci/run`` of commit 83d2036 in the same clone, it read 57.4463 GHz each time in 9.50, 9.55
and 9.50 s of CPU, so the unit here is 9.50 s. Run eight at once, the same reading took 9.36 to
10.61 s (median 9.69 s over 16 readings), so a full machine costs each one about 2% here.

The unit does not scale like the whole run between the two machines. The reading is 3.45 times
dearer there than here (32.8 against 9.50 s), while the ``.ci/run`` of commit c7e9ba5 took 229.9
CPU-minutes here and that of commit 78dc36a, whose benches run the same, 423 there, 1.84 times.
The reading was chosen for a tree whose factorisation dominates each step, and that part runs
relatively slower there. Counted in this machine's unit, the run of commit c7e9ba5 was 1452 units.

Run of commit 83d2036
---------------------

The ``.ci/run`` of commit 83d2036 ran on a clean clone with an empty HOME, alone on this machine
(8 cores of an AMD EPYC): the Python tests, the layout, the core's configuration (SIGNOFF PASS)
and the macro's (SIGNOFF OPEN). It took 21.5 minutes of wall time and 6971.3 s of user and 40.7 s
of system CPU, 7012 s or 116.9 CPU-minutes, which is 738 units against the 365 of the budget. The
macro's spec check took 1202 s. The table gives each bench from its run folders
(``design/run_times.py --unit 9.5``): the span from the first file to the last of each run folder,
which is the CPU of its one ngspice thread, because no more simulations ran than there are cores
(the pn bench prints its own CPU, 532.9, 496.5 and 647.3 s at tt, slow and fast, against spans of
534.6, 497.4 and 648.0 s).

.. list-table:: CPU per bench, .ci/run of commit 83d2036, extracted core, unit 9.50 s
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Longest in units
     - Half of minutes, in units
     - Sum
     - Sum in units
   * - trimmed
     - 9
     - 486 s (tt, sample 3)
     - 51.1
     - 41.2 (45 minutes)
     - 68.5 min
     - 432.8
   * - pn
     - 3
     - 647 s (fast)
     - 68.1
     - 41.2 (45 minutes)
     - 27.9 min
     - 176.5
   * - volts
     - 3
     - 196 s (fast)
     - 20.7
     - 22.9 (25 minutes)
     - 7.8 min
     - 49.4
   * - band
     - 3
     - 114 s (fast)
     - 12.0
     - 13.7 (15 minutes)
     - 4.4 min
     - 28.1
   * - pushing
     - 1
     - 29 s (tt)
     - 3.0
     - 4.6 (5 minutes)
     - 0.5 min
     - 3.0
   * - osc (deck)
     - 3
     - 66 s (fast)
     - 6.9
     - signoff's own limit
     - 2.6 min
     - 16.7
   * - startup (deck)
     - 1
     - 158 s (slow)
     - 16.7
     - signoff's own limit
     - 2.6 min
     - 16.7
   * - core (deck, the core's configuration)
     - 3
     - 24 s
     - 2.5
     - signoff's own limit
     - 1.1 min
     - 6.7

Half of a bench's minutes in units is minutes x 60 / 2 / 32.8 s, the time limit on the slower
machine. The trimmed and pn benches' longest runs are over half of the 45 minutes allowed: at 32.8
s a unit the pn bench at fast would take 37 minutes there and a trimmed die 28 minutes. volts,
band and pushing are within half of theirs. The run folders add up to 115.7 minutes, 731 units;
the rest is the tests, the layout, DRC, LVS and extraction, and the planted fault's osc run (56 s).

On 2 cores of this machine the same CPU would take at least 58 minutes. On the slower machine
it would take 403 CPU-minutes if it scales like the unit, about 75 minutes on 8 cores and over 200
on 2, past CI's 120, or 215 CPU-minutes if it scales like the whole run of commit c7e9ba5, about
40 minutes on 8 cores and 110 on 2 (arithmetic from the figures above). The budget is missed, and
run_time is listed in signoff/pending.

Levers measured for issue 18
----------------------------

Against the ``.ci/run`` of commit c7e9ba5 (229.9 CPU-minutes here, with one trim for each die
shared by the trimmed and pn benches through a store), the run fell to 116.9 CPU-minutes though
each bench now trims its own die.

- The store removed (E6 of "Review of the routed core and the band plan"). Each of the pn bench's
  runs trims its die again: 156.3, 202.2 and 222.5 s of CPU at tt, slow and fast, 61 units in all.
- The route tree folded (design notes, every step paid for the route tree's couplings). The
  reference reading takes 6.0 to 6.1 s of CPU on the folded tree against 9.4 to 9.9 s on the
  segment tree (alone, at one time, commit ae680bb). The couplings thinned by a threshold on k
  were not taken: they move the frequency more than dropping every coupling does (issue 18's
  readings and the table below). Merging the parts of a straight bar with no device tapped
  between them was not tried, because the folded tree already carries one inductor for each port
  and loop whatever the number of segments. The two forms against each other, harmonics
  included, are in doc/design_runs.rst (route tree forms): at most 644 ppm in frequency and 0.21%
  in tank amplitude at the benches' step, at most 127 ppm and 0.021% at a tight step.
- The pn bench's injections as copies in one deck, five over half a period, read from 0.8 to
  1.0 ns (doc/design_runs.rst, injection phases): at fast its two sets, each with its tuning
  path's ``.noise`` deck as the bench prints them, fell from 327.4 and 296.3 s to 155.4 and
  128.4 s of CPU in design runs, and took 127.2 and 115.2 s in this run.
- The bias lines one-sided against one reading with no line moved, and vvarlow and vvarhigh read
  in the tuning path alone (design notes, varactor lines counted twice): at fast the line
  readings fell from 147.1 and 115.6 s to 63.3 and 59.5 s in design runs, 54.8 and 44.2 s in this
  run.
- Readings that fail their operating point. In this run nine readings failed under the first
  KLU setting (four at 85 C and 1.89 V in the trimmed bench, two detector readings and one band
  reading of the trims of mismatch samples at tt, and two volts readings at fast, 1.89 V, vtune 1.2 V), and eight ran
  under a retry. Each failed attempt stopped at the operating point within about 2 s, and the
  trimmed reading at slow, 85 C, 1.89 V, vtune 0.6 V failed all four KLU settings and ran under
  Sparse 1.3 in 32 s, where its neighbours took 9 to 12 s under KLU. In all about 50 s, 5 units: not a lever of
  size.
- The reading windows. The envelope of a kicked reading (tt, band 4, current code 4) reads the
  amplitude 0.8% higher from 0.6 to 0.8 ns than from 1.6 to 2 ns, a slow bias component that
  does not depend on the kick (50 to 100 fC), so the amplitude windows were not shortened.

Device cost
-----------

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

Route tree and bias lines
-------------------------

The route tree of the drawn core added 96 inductors and 2256 couplings to every deck, and the pn
bench added 24 bias-line readings of 0.4 ns and two ``.noise`` decks at each corner. Under
Sparse 1.3 the couplings made each step about ten times dearer (doc/notes.rst), so transients run
under KLU. The ``.ci/run`` of commit a8d61dc on a clean clone took 64.8 minutes on 8 cores and
299.8 minutes of user CPU, against 132.8 minutes for commit e25d1df. The trimmed bench took about
165 minutes of it (9 points of 12 to 23 minutes), the pn bench 104 (40.5 at fast, of which 23 in
the two sets of injections and 8 in the trim), and the other benches about 45.

We timed one trimmed reading (tt, 85 C, 1.89 V, vtune 0.6 V, 0.8 ns) from that run with the
couplings thinned and with looser tolerances, each alone on the machine.

.. list-table:: One trimmed reading (.ci/run of commit a8d61dc, extracted core, tt)
   :header-rows: 1

   * - Deck
     - CPU
     - Iterations
     - Frequency (GHz)
     - Tank (V)
   * - as run, 2256 couplings
     - 25.7 s
     - 28,614
     - 63.342
     - 0.9954
   * - no couplings
     - 11.8 s
     - 24,637
     - 63.444
     - 1.0102
   * - couplings under 0.05 left out (1300 kept)
     - 22.9 s
     - 29,050
     - 63.382
     - 0.9906
   * - couplings under 0.30 left out (49 kept)
     - 12.5 s
     - 25,441
     - not read
     -
   * - couplings between the two halves kept only for mirror pairs (1198 kept)
     - 24.9 s
     -
     - 63.202
     - 0.9889
   * - reltol 3e-4
     - 16.7 s
     - 19,043
     - 63.250
     - 0.9952
   * - reltol 1e-3
     - 8.9 s
     - 9,976
     - 62.834
     - 0.9860

The couplings double the cost of an iteration, and the cost falls only once nearly all of them are
gone, because the rest still join the 96 inductor currents into one dense block of the matrix.
Thinning them by size or by net moved the frequency by up to 1.2%, and several thinned trees lost
KLU's operating point. So the tree keeps every coupling. A reltol of 3e-4 saves a third of the
CPU and reads the frequency 0.14% and the tank 0.02% under 1e-4 in this reading, so every bench
but pn now runs at 3e-4. The pn bench takes small differences between runs (phases after an
injection and frequencies with a line moved by 10 mV). At 3e-4 the tail line's sensitivity fell
from 7571 to 3992 MHz/V at tt, while the injections stayed within the scatter that 1e-4 and 3e-5
show (doc/notes.rst), so the bench runs its line readings, tuning curve and ``.noise`` decks at
1e-4 and its injections at 3e-4.

The pn bench also trimmed its die a second time, because the trimmed bench trims the same die at
the same corner. From commit c7e9ba5 to commit 78dc36a the two benches of one signoff run shared
the tester readings of a die through a store under a lock. Benches share no results, so the store
was removed in commit ae680bb, and each bench now trims its die in its own run folder (design
notes, two benches shared one trim through a store).

The ``.ci/run`` of commit c7e9ba5 on a clean clone, with these levers and nothing else on the
machine, took 47.9 minutes on 8 cores and 229.9 minutes of user CPU, and its spec check took
2682 s. It still misses the plan's 200 minutes, and on 2 cores it would take about 115 minutes,
close to CI's 120. The run folders add up to 225.6 minutes: the trimmed bench 125.8 (9 points of
11.7 to 16.1 minutes), the pn bench 69.1 (27.9 at fast, the longest run, against the 45 allowed),
volts 11.9, band 7.8, osc 6.2, startup 4.2 and pushing 0.7. The three levers that were measured
(thinning the couplings, reltol, one trim for each die across benches) left the route tree's
doubled cost per iteration in place.

Readings from the operating point
---------------------------------

Every tester and bench reading runs from the operating point at its own vtune and codes, kicked
near the final amplitude (design notes, readings taken while vtune settled). A frequency reading
stops at 0.4 ns and an amplitude or detector reading at 0.8 ns. The 25 C trim is 16 frequency
readings and the detector readings at vtune 0, 0.6 and 1.2 V of the three or four current codes
that the trim's search asks for, 13.6 to 16 ns in all (16 detector readings at the two vtune ends
before the search, 19.2 ns).

One trim for each die
---------------------

The trimmed bench trims a die once and reads the held codes at 0 and 85 C, each at 1.71 and
1.89 V, five vtune levels each (design notes, trimmed bench repeated the trim). Signoff runs it
at the three corners and for the six mismatch samples at typical.

.. list-table:: Simulated time of one run of each bench
   :header-rows: 1

   * - Bench
     - Runs in a signoff run
     - Readings of one run
     - Simulated
   * - trimmed
     - 9 (was 18)
     - the trim, then 20 readings of 0.8 ns
     - 29.6 to 32 ns (was 23.2 ns)
   * - pn
     - 3
     - the trim, 6 frequency readings, 2 x 11 injection runs of 1.6 ns, 4 .noise runs
     - 51 to 54 ns (was 57 ns)
   * - volts
     - 3
     - 4 runs of 3 ns from the enable edge
     - 12 ns
   * - band
     - 3
     - 16 frequency readings
     - 6.4 ns
   * - osc
     - 3, and 1 for the planted fault
     - 4 ns from the noise seeds
     - 4 ns
   * - startup
     - 1
     - 12 ns from the enable edge
     - 12 ns
   * - pushing
     - 1
     - 2 readings of 0.8 ns
     - 1.6 ns

Levers that were measured
-------------------------

``make steps`` reads one kicked reading of 0.8 ns (band 4, current code 4, vtune 0.6 V) on the
trimmed bench's netlist at typical with the step options of the benches and with others.

.. list-table:: One reading under other step options (make steps on commit 18ada61, extracted core, tt)
   :header-rows: 1

   * - Options
     - Iterations
     - Time points
     - Frequency, 0.6 to 0.8 ns (GHz)
     - Tank (V)
     - det - detref (V)
   * - trtol 1, 0.1 ps step
     - 26,698
     - 8,348
     - 62.6002
     - 0.95595
     - 0.22174
   * - trtol 2, 0.25 ps step
     - 25,359
     - 7,691
     - 62.5443
     - 0.95377
     - 0.22088
   * - benches (trtol 7, 0.5 ps step)
     - 18,723
     - 5,381
     - 62.4328
     - 0.94856
     - 0.21951
   * - benches with KLU
     - 18,747
     - 5,394
     - 62.4291
     - 0.94853
     - 0.21950
   * - trtol 10
     - 16,051
     - 4,579
     - 62.3490
     - 0.94364
     - 0.21822
   * - chgtol 1e-13
     - 13,403
     - 3,596
     - 62.3256
     - 0.94497
     - 0.21856

The benches' step already reads 0.27% low in frequency, 0.8% low in tank amplitude and 1.0% low
in the detector against the tightest step, and the two loosened settings that save 14% and 28%
of the iterations add another 0.13 to 0.17% and 0.4 to 0.5% to that. Neither was taken. KLU
takes the same iterations and moves the frequency by 60 ppm. It breaks ``.noise`` and the osc
bench's operating point, so it was not taken either.

The pn bench's injections were read at five phases and in shorter windows (``make isfphases`` on
commit 18ada61, design runs). Each moved the device share by 0.1 to 0.9 dB while the injections
ran as separate runs, so the bench kept ten injections of 1.6 ns until they became copies in one
deck (levers measured for issue 18, above). Fewer instances where copies never separate was the first lever of the first cut (table
above), and no further group of copies was found.

A CPU second is not a fixed amount of work on this machine. In the same ``make steps`` run the
benches' reading took 16.8 s of CPU among the variants and 15.1 s alone a minute later, and with
2, 4 and 8 copies at once it took 17.1, 16.8 and 16.7 s on average, so eight simulations at
once cost each one about a tenth more than one alone. The same script about an hour later
(``design/step_control.py`` of commit 015133d, same netlist) read the same iterations and figures
in 10.9 s of CPU. Figures in CPU minutes therefore move by a third between runs with the load on
the machine, and the iteration counts are the steadier measure.

Whole run
---------

The ``.ci/run`` of commit e25d1df ran on a clean clone with an empty HOME, alone on the machine:
the Python tests, the layout, the core's configuration and the macro's. It took 25.9 minutes of
wall time and 132.8 minutes of user CPU (0.9 minutes of system time), and the macro's spec check
took 1482 s. The table gives the wall time of each run folder from its first to its last file
(``design/run_times.py``), which is close to the CPU time of its one ngspice thread, because no
more simulations ran than there are cores.

.. list-table:: Wall time per run folder, .ci/run of commit e25d1df, extracted core
   :header-rows: 1

   * - Bench
     - Points
     - Mean per point
     - Longest
     - Sum
     - First start
   * - trimmed
     - 9
     - 8.4 min
     - 9.5 min
     - 75.8 min
     - 0 min
   * - pn
     - 3
     - 11.8 min
     - 13.8 min
     - 35.3 min
     - 9.5 min
   * - volts
     - 3
     - 2.9 min
     - 3.6 min
     - 8.6 min
     - 8.9 min
   * - band
     - 3
     - 1.7 min
     - 2.2 min
     - 5.1 min
     - 0 min
   * - osc
     - 3
     - 1.2 min
     - 1.5 min
     - 3.5 min
     - 0 min
   * - startup
     - 1
     - 3.0 min
     - 3.0 min
     - 3.0 min
     - 8.3 min
   * - pushing
     - 1
     - 0.5 min
     - 0.5 min
     - 0.5 min
     - 11.3 min

The run folders add up to 131.8 minutes, the trimmed bench 58% of it and the pn bench 27%. The
longest single run is a pn point of 13.8 minutes, against the 45 minutes allowed. On 2 cores the
same work would take about 133 / 2 = 67 minutes of simulation, and the three pn points, which
start last, can leave one core idle for up to one point, so we estimate 70 to 75 minutes there
against CI's 120. This takes the CPU time of a run to be the same with two simulations at once as
with eight, which ``make steps`` supports (17.1 against 16.7 s).

Earlier runs
------------

.. list-table:: Whole runs
   :header-rows: 1

   * - Run
     - Core
     - Wall time
     - User CPU
   * - .ci/run of commit c7e9ba5
     - extracted, route tree
     - 48 min
     - 230 min
   * - .ci/run of commit a8d61dc
     - extracted, route tree
     - 65 min
     - 300 min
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
   * - .ci/run of commit e25d1df
     - extracted
     - 26 min
     - 133 min

The extracted core costs more per step than the schematic, because Magic's netlist keeps one
transistor per finger (31 sg13_lv instances where the schematic has 10) and adds 241 fF of
wiring capacitance. The osc bench at tt took 87 s of CPU on the schematic and 118 s on the
extracted core (doc/layout.rst). Before the readings were taken from the operating point, each
trimmed point repeated a trim of 8 band runs of 1.9 ns and 8 detector runs of 2 ns, about 90% of
its cost. The drop from commit 12e6ad6 to e25d1df comes from one trim for each die (18 trimmed
points of 23.2 ns became 9 of about 31 ns) and from the search over current codes in every trim.
