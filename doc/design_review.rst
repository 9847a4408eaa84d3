Design review
=============

The plan was reviewed against the specification before design work began, and a second review
of the plan added four cases. Each line gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and where the first cut stands. Status figures
are from schematic runs of ``signoff run signoff/nincol.toml`` unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With a zero-TC tail the trimmed amplitude leaves 0.9 to 1.25 V, because the coil
       resistance rises 11% from 25 to 85 C and Rp moves by 1.23 across a 6.5 GHz code span.
     - high
     - Tail TC of about +1900 ppm/K from a delta-Vbe over one rppd plus a zero-TC share, a tail
       term that falls 15% over vtune, and a trim that reads the detector at the vtune of least
       amplitude.
     - amp_low, amp_high (trimmed bench, vtune 0 to 1.2 V, 0 and 85 C, both supplies)
     - Tail TC +1850 ppm/K (tail block DC runs). The amplitude still rises about 25% from vtune
       0 to 1.2 V at band 0, so amp_high is missed at some points and stays pending.
   * - 2
     - vvar and the varactor gate resistors tune the VCO at the full Kvco, and their noise
       alone exceeds the phase-noise row.
     - high
     - vvar from 200 kohm of rhigh into 12 pF (pole at 60 kHz), gate resistors of 2.6 kohm.
     - pn bench, which prints the tuning-path share and the peak Kvco
     - The tuning path dominates the estimate at typical (share within 1 dB of the total), so
       the 6 dB budget is missed and listed. pn_worst is met at typical.
   * - 3
     - The LO load resonance moves with the mixer's HBT capacitance over process, so with a
       loaded Q of 5 to 10 the LO swing falls to 0.25 to 0.47 V at the span ends.
     - high
     - LL de-Q'd by 190 ohm of rppd to a loaded Q of 2.3, buffer at 6.5 mA, LO target 0.7 V.
     - lo_swing (trimmed bench, every corner, both temperatures and supplies)
     - See the results table of the README.
   * - 4
     - The common_mode row cannot fail with a symmetric netlist seeded differentially, and a
       common-mode oscillation near 135 GHz is never looked at.
     - medium
     - Independent noise seeds on bp and bn, cm_ratio taken as the largest common-mode line that
       is not an even harmonic of f0, and a design sweep of the impedance into the tied bases.
     - common_mode (osc bench, every corner); ``make cmz``
     - cm_ratio is 0.0001 at typical. The sweep with Rcm at its least finds Re(Zcm) of about
       -2 ohm near 60 GHz with -13.5 ohm of reactance, so the sweep's criterion is not met and
       the item is pending.
   * - 5
     - Off band-bank switches see most of the tank swing, and nodes pulled to an inverted code
       forward-bias or overstress the switch.
     - medium
     - Switch nodes at 0 V when on and at vbank (0.55 V) through rppd when off, with a small
       pull-down per bit.
     - volts_lv (volts bench, code 7, band 0 and 7, 1.89 V, every corner)
     - See the results table of the README.
   * - 6
     - The enable step rings the package with the on-chip decoupling and lands on the core
       Vce when vb is decoupled to ground.
     - medium
     - 54 pF of cap_cmim behind 3 ohm of rppd in nincol_bias, vb decoupled to vcc.
     - volts_hbt (volts bench starts at the enable edge), startup
     - See the results table of the README.
   * - 7
     - The model cannot fail model_agreement when it is scored on the runs it was fitted from,
       and it misses the buffer and detector loading when fitted from the core alone.
     - medium
     - Fit from the tank with its loads at codes 0, 3 and 7 and vtune 0, 0.6 and 1.2 V, scored
       on all codes at vtune 0, 0.3, 0.9 and 1.2 V.
     - model_agreement
     - The model is not built yet and the row is pending.
   * - 8
     - A binary DAC from 6 to 10 mA has a 9.5% first step, so the trim can land outside the
       amplitude window.
     - medium
     - Tail of I0 + k dI with dI about 5% of I0.
     - amp rows at every corner, trimmed bench prints the chosen codes
     - Code 7 over code 0 is 1.355 at typical (tail and bias DC run).
   * - 9
     - The run-time table counted each bench once on the schematic and ignored the repeated
       trims.
     - medium
     - Band table reads both vtune ends in one transient per code, frequency reads start near
       the final amplitude, benches share no results.
     - CPU seconds recorded in the run-time note; CI time of every landing
     - See the run-time note.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A
     - A trimmed bench that trims again at each point's supply picks other codes at 1.71 and
       1.89 V and hides supply errors.
     - high
     - The bench trims at 25 C, 1.8 V and 1.2 V code level whatever the point's conditions,
       then holds those codes.
     - trim_low, trim_high, amp_low, amp_high, lo_swing
     - Fixed in the trimmed bench.
   * - B
     - A tail TC from the ratio of two resistor films varies with both films' tolerances,
       which the DAC cannot trim and the corners (films moved together) never show.
     - high
     - The TC comes from a delta-Vbe across one rppd resistor with a zero-TC share mirrored
       from iref.
     - A trimmed run with the films skewed in opposite directions
     - The circuit is fixed. The skewed-film run needs model sections that the kit does not
       have and is pending.
   * - C
     - Amplitude is judged only at the vtune ends but can dip in between, where the varactor
       Q is lowest.
     - medium
     - The trimmed rows read vtune 0, 0.3, 0.6, 0.9 and 1.2 V. The trim reads its detector at
       0, 0.6 and 1.2 V and counts the lowest reading of each code.
     - amp_low, amp_high, lo_swing
     - The rows are fixed. The trim's detector skips 0.3 and 0.9 V to keep its run time; on
       the first cut the amplitude rises with vtune, so its lowest point is vtune 0.
   * - D
     - The band code is chosen at an unstated current code and the span budget has no room for
       the frequency shift of the later current code.
     - medium
     - Frequency readings use current code 4 on the tester and the bench; the trimmed rows read
       frequency at the final codes.
     - trim_low, trim_high
     - The current code is fixed. The span budget is not raised yet; code spans at 25 C run
       from 6.3 GHz (code 0) to 4.3 GHz (code 7).

Review of the first cut
-----------------------

The first cut was rerun at single points and its figures read against the revised budgets. The
status column gives where this change stands, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Fast corner, 85 C, 1.89 V, band 5, vtune 0: an 80 fC kick dies away at every current
       code, so amp_low, lo_swing and pn_worst fail.
     - high
     - C1 98 fF, C2 123 fF, LE 10 pH, LEE 400 pH, a smaller band bank and a 34 pH tank coil, from the losses that ``make margin`` breaks out (doc/notes.rst, fast-corner start-up).
     - ``make margin``; amp_low, lo_swing, pn_worst
     - The original case now starts (margin 1.11 where it was 0.77). The least margin is 1.08 at tt, 0.89 at slow and 1.01 at fast, all at band 7 and vtune 0, against 2 and 1.5, after three recorded attempts; listed.
   * - R2
     - A code spans 4.1 to 6.3 GHz and the code centres sit low, so trim_high tops out at
       62.35 GHz at slow.
     - high
     - The varactor range was raised with two segments, the bank step cut to about 0.6 GHz, and the tank coil shortened to 34 pH.
     - band bench (span, centre and Kvco per code), trimmed bench (one-sided shift), trim_high
     - Codes span 6.3 to 8.3 GHz at typical, the centre step is 0.72 GHz and code 1 sits 0.20 GHz from 62 GHz (band bench). Codes 5 to 7 miss the 7.4 GHz budget and the whole span tops out at 66.95 GHz; listed. On the extracted core the codes span 5.73 to 6.97 GHz at typical and the slow trim is rejected after three recorded attempts (trim_high, doc/notes.rst); listed.
   * - R3
     - The tank overshoots and dips after the enable edge at slow (t90 3.69 ns), and benches
       read before the envelope settles.
     - high
     - The dip was the band bank's on switches starting half on (doc/notes.rst, start-up dip).
       Their pull-downs are 3 um wide, so the on nodes sit at 10 to 15 mV.
     - startup; ``make envelope`` (each bench's window against a reading 3 ns later)
     - t90 at slow is 1.16 ns (startup bench). Every reading now starts from its own operating point, and those windows meet the 1% budget. After a real vtune step the tank still moves by 4.1 to 4.8% 0.6 ns later, because the varactor gates settle through their gate resistors (``make envelope``, doc/design_runs.rst); listed.
   * - R4
     - Amplitude at a fixed code rises 20 to 25% from vtune 0 to 1.2 V.
     - medium
     - A boost in the tail adds 27% of current at vtune 0 and fades out by 0.6 V (doc/notes.rst, benches blind to the tail's vtune term). It shows only since every reading starts from its own operating point.
     - amp rows, trimmed bench (every vtune level), ``make taildc``
     - Done. On the trimmed codes the amplitude now varies by 1.4 to 5.6% over vtune at every corner, temperature and supply (trimmed bench, signoff run of commit d26b663, extracted core).
   * - R5
     - vcc carries about 17 mV at the oscillator's harmonics at slow.
     - medium
     - 2 pF of undamped cap_cmim at the core collectors and 2 pF at the LL returns, with the damped bulk decoupling kept in the bias block.
     - volts, startup
     - volts and startup rows hold (volts bench, startup bench); the harmonic ripple on vcc was not measured again.
   * - R6
     - The mixer fixture returns its loads 0.5 V above vcc.
     - medium
     - The quad takes the LO through 300 fF and biases its bases at 1.23 V from its own divider; its loads return to vcc.
     - lo_swing
     - Done. The port presents 49 fF with 375 ohm per side at 61 GHz and sits at vcc (``make mixerport``).
   * - R7
     - The trim accepts readings in Hz or mV and trims dies that cannot reach 60 to 64 GHz.
     - medium
     - Readings outside 40 to 90 GHz or 0 to 1.2 V stop the trim with exit status 2 and a
       message naming the likely unit error. A die whose chosen code does not reach past 60 and
       64 GHz at its vtune ends by the drift allowance is rejected with exit status 4.
     - trim tests (tests/test_trim.py), both orders and both ends
     - Done. The benches print a rejection and go on measuring the chosen codes.
   * - R8
     - The skewed-film run was listed as impossible, but a header can set rsh_rppd and
       rsh_rhigh apart.
     - medium
     - ``make films`` runs the trimmed bench at typical with rppd at wcs and rhigh at bcs, and
       the reverse, through design/point.py.
     - recorded run
     - Done. Both skews hold the trimmed rows at typical and 25 C, with the tank at 1.009 V least (``make films`` on commit d26b663, doc/design_runs.rst).
   * - R9
     - One trimmed point costs about 900 s of CPU and a whole run 60 minutes.
     - high
     - The tail's always-together copies are one instance each, the DAC bits one instance a bit, the detector replica one instance, the bias copies merged; the pn bench has 45 minutes.
     - doc/run_time.rst; CI time
     - The osc bench fell from 98 to 66 s of CPU with the first-cut core, and the resized core added about a quarter again. With the readings taken from the operating point, ``make signoff`` of both configurations on the extracted core took 59.6 minutes alone and the ``.ci/run`` of commit 12e6ad6 65.9 minutes, against 60; listed with the 30 minute aim (doc/run_time.rst).
   * - R10
     - The detector threshold comes from an ideal sine at typical.
     - medium
     - The threshold is det - detref at 1.0 V from the whole macro at typical and 25 C (0.2359 V).
     - ``make detector``
     - On the resized core the one threshold gives +1.73% amplitude error at slow and -2.63% at fast against plus or minus 2% (``make detector``, schematic). The fast corner misses and is listed.
   * - R11
     - The ngspice runner sat in the phase-noise module and one module held five benches.
     - low
     - run_ngspice and SimulationError are in nincol/sim.py, and each command bench has its
       own module (band, trimmed, volts, pn, pushing) with the trim in the loop in
       nincol/tester.py.
     - reading; unit tests
     - Done.
   * - R12
     - The varactor's C-V step sits below vtune 0.45 V, so peak Kvco is three times the
       average.
     - high
     - Two varactor segments with 0.5 um channels and gate biases of 0.65 and 0.75 V, each from 200 kohm of rhigh into 12 pF.
     - band bench (Kvco per code), pn bench (estimate at the vtune of peak Kvco as well)
     - Peak Kvco over the average fell from about 3 to 1.48 to 1.69 against 1.5 on the schematic's large-signal deck, after three recorded attempts. The tuning curve read from the operating point on the extracted core gives 2.0 to 2.2 at band 4 (pn bench); listed. The pn bench estimates at the vtune of peak Kvco too, and that estimate is the worse one at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The hot-side shift of 1.2 GHz leaves trim_high short even for a well centred 6.5 GHz
       code.
     - high
     - Span budget of 4 GHz + step + 2 x the larger one-sided shift, shift budget 0.8 GHz.
     - band bench, trimmed bench (shift_down_ghz, shift_up_ghz), trim_high
     - The one-sided shift of the trimmed code is at most 0.32 GHz (trimmed bench). The codes span 5.38 GHz least against 7.4 GHz on the extracted core; listed with trim_high.
   * - S2
     - The amplitude budgets stack past 1.25 V before any reading error.
     - high
     - Vtune flatness 10%, detector error 2%, envelope within 1% from 0.6 ns.
     - amp rows, ``make envelope``, ``make detector``
     - The flatness over vtune is 1.4 to 5.6% against 10% (trimmed bench, signoff run of commit d26b663). The envelope after a vtune step misses its 1% (``make envelope``); listed.
   * - S3
     - The DAC range that lifts the weak corner pushes code 7 of the strong corner past the
       device-voltage rows.
     - high
     - Volts rows at code 7 at every corner, forward Vbc at most 0.35 V at the trimmed code
       and one above.
     - volts bench (lv_max_v, vce_max_v, vbc_max_v at code 7)
     - The volts rows hold at code 7 at every corner. Forward Vbc reaches 0.42 V at fast, code 7, over the 0.35 V budget; listed.
   * - S4
     - Extraction is capacitance only, so route inductance of the drawn core goes unseen.
     - high
     - Routes of at most 15 um with their estimated inductance in the top netlist.
     - layout script, band rows on the extracted core
     - Replaced by the per-device route tree of D1 and D2 below.
   * - S5
     - Halving the run time still leaves the extracted run near CI's limit.
     - medium
     - Whole run at most 60 minutes, fewer devices where copies never separate.
     - doc/run_time.rst; CI time
     - The ``.ci/run`` of commit e25d1df on a clean clone took 25.9 minutes with the extracted core, against 60 (65.9 minutes at commit 12e6ad6), with one trim for each die in the trimmed bench (doc/run_time.rst).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The varactors' source-drain strips of the two halves met only through a 0.6 um Metal2
       drop of about 75 um on each side and the bottom rail (about 2 x 12 ohm and 2 x 80 pH),
       and vtune was one ideal node in every run.
     - high
     - Each segment's p and n devices side by side across the axis on one Metal2 strap, the two
       straps tied on the axis and fed from vtune through one 200 ohm rppd, and every route
       carried in the route tree.
     - core bench at band 7, vtune 0 (core_band7); ``make strap``
     - Drawn. ``make strap`` (core bench at tt, extracted core, commit a8d61dc) reads 63.40 GHz
       and 0.963 V at band 4 and 0.6 V, and 57.12 GHz and 0.705 V at band 7 and vtune 0 with the
       strap. With the old path in its place the same deck reads 62.65 GHz and 0.751 V, and the
       core does not start at band 7 and vtune 0.
   * - D2
     - The base route was one 7.2 pH ahead of every device and LB was cut against it; a
       per-device tree reads band 4 near 71.5 GHz (review estimate).
     - high
     - Every RF path carried as a per-device tree of L and R from the drawn geometry, with the
       mutual coupling of all parallel segments, written by the layout script and checked in
       CI; LB re-centred; bracket run at 0.5 and 2 times every route L.
     - ``make routes``; tests/test_routes.py; band bench; ``make bracket``
     - Done. On the first tree the core bench read band 4 at 69.77 GHz with LB at 24 pH, as the
       review expected. With the redrawn core LB is 24 pH again and the band bench at tt (.ci/run of
       commit a8d61dc) reads
       code centres of 59.21 to 61.66 GHz. ``make bracket`` moves them by +1.18 to +1.25 GHz
       (0.5 times) and -2.39 to -2.44 GHz (2 times); the band then misses 57 GHz at 0.5 times
       (57.72 GHz) and 64 GHz at 2 times (62.52 GHz), so the plan's bracket budget is listed.
   * - D3
     - The phase-noise estimate left out bias-line noise converted to FM; the tail alone gives
       about -77 to -80 dBc/Hz.
     - high
     - A term per bias line in the pn bench (sensitivity from two readings times the line's
       .noise density), and the tail mirror's gate lines, the PTAT mirror and vvar filtered.
     - pn bench shares at every corner; pn_worst, pn_typical
     - Done in the bench; the budget is missed at two corners. The pn bench prints each line's
       term and share at both vtune points (quasi-static, lines taken as uncorrelated). In the
       ``.ci/run`` of commit c7e9ba5 the estimate reads -90.2 (tt), -90.4 (slow) and -87.8 dBc/Hz
       (fast), and the tail line sits 4.4, 7.6 and 2.7 dB under the total against 6 dB; listed.
       The line readings need reltol 1e-4, because at 3e-4 the tail's sensitivity halved
       (doc/notes.rst).
       Before the filters the tail came within 0.6 to 1.7 dB of the total on the old core
       (doc/notes.rst). The tail was scaled by 1.7 after the filters were sized.
   * - D4
     - The bank's off capacitance is mostly drawn; its ratio and Q_on were never measured.
     - medium
     - A small-signal deck per band bit, schematic and extracted; the bank redraw (switch under
       its MIM) is a later change.
     - ``make bank``
     - Recorded (doc/design_runs.rst). Extracted, Con/Coff reads 1.50, 1.61 and 1.66 for bits
       0 to 2 against 1.8, and Q_on 12.4, 10.7 and 10.3 against 12; listed. The redraw is not
       made.
   * - D5
     - The device-voltage budgets (1.25 V for sg13_lv pairs, 1.5 V Vce at code 7) were missed
       and not listed.
     - medium
     - Met or listed with the figure.
     - volts bench
     - Listed. In the ``.ci/run`` of commit c7e9ba5 the sg13_lv pairs reach 1.369 V at fast (the
       low varactor segment's gate to bulk, over the 1.32 V row as well) and the npn13G2 Vce
       1.558 V at tt, at code 7 and 1.89 V (1.346 V and 1.552 V at commit a8d61dc, before the
       tail's headroom change). Lowering the varactor biases moved the worst pair to drain to
       gate without bringing it under 1.32 V (doc/notes.rst).
   * - D6
     - The passive crossings ran the osc bench only, so whether the trim accepts a die there was
       not known.
     - medium
     - The trimmed bench once at each passive crossing, outside CI.
     - ``make trimmed-crossings``
     - Run (``make trimmed-crossings`` on the extracted core of the ``.ci/run`` of commit a8d61dc).
       The trim rejects the die at both crossings. With slow transistors and fast passives it
       picks band 5 and current code 7 without reaching its threshold (band 5 reads 59.44 to
       64.54 GHz at 25 C), and the bench then stops at 85 C, 1.71 V, vtune 0.3 V, where the
       transient fails under KLU and Sparse 1.3 alike, after reading an LO swing of 0.446 V at
       85 C, 1.71 V. With fast transistors and slow passives it picks band 0 and code 4, which
       reads 56.54 to 63.32 GHz at 25 C, and with the codes held the die spans 56.57 to
       63.13 GHz with the tank at 0.860 to 0.970 V. Both rejections are listed. Not run again
       after the tail's headroom change of commit 4105eeb, which mended the failing reading at
       slow, 85 C, 1.71 V, vtune 0.3 V (doc/notes.rst).
   * - D7
     - The kit's npn13G2 leaves the HBT's excess phase off (sw_nqs = 0).
     - low
     - None; recorded.
     - the review's three osc runs
     - Recorded as the review read it, on the core before this redraw: with sw_nqs = 1 on the
       core pair the osc bench at tt read 62.07 GHz and 1.042 V against 62.34 GHz and 1.017 V,
       and 62.09 GHz at half the time step. Not run again on the redrawn core.
   * - D8
     - On 2 cores the clean-clone run (344 minutes of user CPU, 63 minutes on 8) would take about
       170 minutes, past CI's 120. The trimmed bench is 60% of it, and 19.2 of each point's
       23.2 ns repeat the same 25 C trim, because ``at`` runs every temperature and supply as a
       separate die.
     - high
     - The trimmed bench trims each die once and judges its four conditions itself, the
       trimmed rows lose ``at``, and the trim searches the current codes. Whole run at most
       200 minutes of user CPU, no run past 45 minutes.
     - doc/run_time.rst; CI time
     - The ``.ci/run`` of commit e25d1df took 132.8 minutes of user CPU and 25.9 minutes on 8
       cores, its longest run 13.8 minutes; about 70 to 75 minutes estimated on 2 cores. The route
       tree of D2 doubled the cost of every iteration. With reltol 3e-4 outside the pn bench's
       line readings and one trim for each die across benches, the ``.ci/run`` of commit c7e9ba5
       took 229.9 minutes of user CPU and 47.9 minutes on 8 cores, its longest run 27.9 minutes;
       listed (doc/run_time.rst).

Review of the routed core and the band plan
-------------------------------------------

The findings of "Review of the routed core and the band plan" are taken one issue at a time. E6
and E7 are mended here; the others are open and wait for the issues that follow (the routes'
capacitance and the kit's RF models, then a core on them, then the rows the drawn core misses).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E6
     - The trimmed and pn benches shared one trim per die through a store outside their run
       folders, keyed by a hash and held under a file lock.
     - medium
     - The store, its key and its lock are removed, and each bench trims its die in its own run
       folder. The CPU that this adds is found elsewhere: the route tree is folded into one
       inductor for each port and loop, the pn bench reads its injections as copies in one deck
       over half a period and its bias lines one-sided, and the varactor lines are no longer
       counted twice.
     - every command bench's run folder; doc/run_time.rst
     - Mended in commit ae680bb. The run time against the budget in units of the reference
       reading is in doc/run_time.rst, and what is over it is listed in signoff/pending.
   * - E7
     - The trim rejected dies that meet the coverage row.
     - medium
     - Drift allowance 0.5 GHz, from the measured shift.
     - trim_accept rows, trim tests
     - Mended: tt, fast and six samples accepted and covering; slow rejected (design notes).
   * - LO Vce
     - At 0 C and 1.89 V the LO cascode reached 1.757 V (fast) against 1.6 V.
     - medium
     - Buffer reference PTAT; vcas 0.10 V under vcc.
     - volts_hbt_temp
     - Mended: 1.555 V at fast, 0 C (``.ci/run`` of commit c522a51; design notes).
   * - Power at vtune 0
     - 81.66 mW at tt, code 7, vtune 0; the osc bench read 0.6 V only.
     - low
     - The buffer reference change; the boost kept for amplitude.
     - power_vtune
     - Met: 78.66 mW (``.ci/run`` of commit 38871de; design notes).
   * - E1 to E5, E8 to E10
     - As the review states them.
     - high or medium
     - Not taken yet.
     -
     - Open. The README's figures do not carry the routes' capacitance or the kit's RF models.
