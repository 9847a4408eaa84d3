Design runs
===========

These runs sit outside CI, because they are too long for it or because they look at points that
no signoff corner has. Each is a make target. Most figures here are from the schematic, and the
runs on signoff's netlist with the extracted core say so in their table titles. A run made after
commit ecc05fb names its commit. The others were made on the design of commit ecc05fb
or earlier, before the low-vtune boost, the buffer's larger current and the wider DAC step, and
were not run again.

Start-up margin
---------------

``make margin`` takes the whole macro to its operating point at current code 0 and reads, in AC,
the differential admittance of the pair side (Q1, Q2, C1, C2, LE, LEE and the tail) and of the
tank side (coils, varactors, band bank, buffer and detector inputs, Rcm). The margin is
-G_pair / G_tank where the total susceptance crosses zero. The sweep covers the three corners
with 0 and 85 C and both supplies, every band code and vtune 0, 0.6 and 1.2 V.

.. list-table:: Least margin per corner (make margin, current core)
   :header-rows: 1

   * - Corner
     - First cut
     - Now
     - Budget
     - Where
   * - tt
     - 0.75
     - 1.08
     - 2
     - band 7, vtune 0
   * - slow
     - 0.66
     - 0.89
     - 1.5
     - band 7, vtune 0, 85 C, 1.89 V
   * - fast
     - 0.66
     - 1.01
     - 1.5
     - band 7, vtune 0, 85 C, 1.89 V

At band 0 and vtune 0 the margins are 1.58 (tt), 1.32 (slow) and 1.48 (fast). The budget is not
met anywhere at vtune 0, and the item is listed in signoff/pending. With coils of Q = 10 the
margin is set by the share of the tank capacitance that belongs to the pair, and a sweep of the
pair alone over C1, C2, LE, LEE, current and Nx tops out near 1.5.

Band table
----------

.. list-table:: Band table at typical, 25 C, current code 4 (band bench of the CI run of commit bb3ed40, schematic core)
   :header-rows: 1

   * - Code
     - vtune 0 (GHz)
     - vtune 1.2 V (GHz)
     - Span (GHz)
     - Centre (GHz)
     - Average Kvco (GHz/V)
   * - 0
     - 58.679
     - 66.954
     - 8.275
     - 62.817
     - 6.90
   * - 1
     - 58.198
     - 66.203
     - 8.005
     - 62.200
     - 6.67
   * - 2
     - 57.660
     - 65.361
     - 7.702
     - 61.511
     - 6.42
   * - 3
     - 57.220
     - 64.687
     - 7.467
     - 60.954
     - 6.22
   * - 4
     - 56.661
     - 63.798
     - 7.137
     - 60.230
     - 5.95
   * - 5
     - 56.294
     - 63.189
     - 6.895
     - 59.741
     - 5.75
   * - 6
     - 55.890
     - 62.495
     - 6.605
     - 59.193
     - 5.50
   * - 7
     - 55.601
     - 61.934
     - 6.332
     - 58.768
     - 5.28

On the extracted core the table narrows to spans of 5.73 to 6.97 GHz and code centres of 61.93
to 59.08 GHz (band bench, make signoff of commit d26b663, see the design notes). On the schematic core the largest step between code
centres is 0.72 GHz, inside the 1.0 GHz budget, and code 1 is centred 0.20 GHz from 62 GHz. Codes 5 to 7 span less than the 7.4 GHz budget, and the whole span
(55.60 to 66.95 GHz) misses the 68.5 GHz top of the budget. The vtune 0 readings of this table
were taken 0.4 ns after a vtune step, which reads them about 0.4 GHz high (design notes).

Varactor C-V
------------

The two varactor segments spread the capacitance step over vtune, but the tuning still sits
mostly below 0.6 V. Peak Kvco over the code's average is 1.69 at tt, band 0, current code 4, and
1.48 at fast, band 0, current code 7 (large-signal deck of the core, vtune in 0.3 V steps),
against the budget of 1.5. The pn bench estimates at the vtune of peak Kvco as well as at 0.6 V.

Detector transfer
-----------------

``make detector`` runs the whole macro at 25 C, 1.8 V and 1.2 V code level at the tt, slow and
fast process corners, band 4, current codes 0 to 7 and vtune 0, 0.6 and 1.2 V, and reads
det - detref against the tank amplitude in the last 0.2 ns of each vtune level. At each corner it
fits the readings within 0.3 V of 1.0 V with a quadratic. The threshold is the typical fit at
1.0 V, and the amplitude error is how far from 1.0 V each corner's fit reaches it. The figures
below are from ``make detector`` on the resized core (schematic, 27 runs of ngspice, 48 minutes
of CPU in 25 minutes on two processes).

.. list-table:: Detector transfer on the resized core (make detector, schematic)
   :header-rows: 1

   * - Corner
     - Code 0, vtune 1.2 V
     - Code 7, vtune 1.2 V
     - Threshold reached at
     - Amplitude error
     - Scatter about the typical fit
   * - tt
     - 0.738 V to 0.1619 V
     - 1.022 V to 0.2430 V
     - 1.000 V
     - 0.00%
     - 0.81%
   * - slow
     - 0.552 V to 0.1075 V
     - 0.772 V to 0.1677 V
     - 1.017 V
     - +1.73%
     - 2.53%
   * - fast
     - 0.936 V to 0.2241 V
     - 1.264 V to 0.3172 V
     - 0.974 V
     - -2.63%
     - 3.59%

The threshold at 1.0 V is 0.2359 V at typical, which is now the trim's detector voltage. It was
0.2320 V before the core was resized. Against the budget of plus or minus 2% of amplitude, the
slow corner meets it with +1.73% and the fast corner misses it with -2.63%. A fast die reaches
the threshold at 0.974 V, so the trim can settle on a code that gives 2.6% less than 1.0 V.
Before the resize the errors were +0.76% at slow and -1.08% at fast. The miss is listed in
signoff/pending, and the design notes record it. The trimmed bench figures of the signoff run
named in the README were taken with 0.2320 V and have not been repeated. The scatter is the largest amplitude error of
a single reading within 0.3 V of 1.0 V against the typical fit, and it shows how far the
readings at one amplitude spread over current code and vtune.

At the slow corner no code reaches 1.0 V at 25 C, so the sweep adds 2, 4 and 6 mA of tail
current at code 7 in its own deck to read the transfer near 1.0 V. With 4 mA added the tank
reaches 1.017 V at vtune 1.2 V. No reading was set aside as still moving, so the tank envelope
changed by less than 1% between the last two 0.2 ns windows of every level, vtune 0 included.
The detector settles to 1% within 1.10 ns (slow, code 0, vtune 0) against the 1.5 ns budget.
The sweep covers the process corners only, and mismatch, which the budget also names, was not
run. The buffer and detector load the tank with 13.5 fF per side (``make tankload`` on commit 458153e,
buffer at 9.8 mA).

Tail current
------------

``make taildc`` holds the tail node at 0.55 V and reads the tail current. At typical and 27 C the
current at code 0 is 11.54 mA at vtune 0.6 V with a step of 654 uA, and the temperature
coefficient of code 0 is +2016 ppm/K at vtune 0.6 V. The low-vtune boost raises the current by
27% at vtune 0 against vtune 1.2 V (14.24 against 11.21 mA at code 0), and most of it acts below
0.6 V (tail of commit e0c7bfe, schematic).

Mixer LO port
-------------

The fixture is a Gilbert switching quad of npn13G2 on the same 1.8 V supply. The LO is coupled
through 300 fF into the quad, whose bases sit at 1.23 V from their own divider, and the IF loads
return to vcc. The LO port sits at vcc through the LL coils and draws no DC. At 61 GHz each side
presents 49 fF with 375 ohm in parallel (``make mixerport``, typical), and the LO load has a
loaded Q of 2.33 with 9.8 mA in the buffer (``make tankload`` on commit 458153e).

Crossings
---------

``make crossings`` runs the osc bench (band 4, current code 7, vtune 0.6 V, 4 ns from the noise
seeds), which exercises every block of the macro at once, at the crossings of the corners. No
block stops working at any of them, and the main_corners, common_mode and power limits hold.
The frequency at band 4 moves out of 57 to 64 GHz where slow transistors meet fast passives,
which the trim absorbs by its band code. No separate bench per block was run at the crossings.

.. list-table:: osc bench at the crossings (make crossings, schematic)
   :header-rows: 1

   * - Crossing
     - Conditions
     - Frequency (GHz)
     - Tank (V)
     - cm_ratio
     - LO (V)
     - Power (mW)
   * - slow and cold, high supply
     - ss, wcs, 0 C, 1.89 V
     - 60.60
     - 0.836
     - 0.0018
     - 0.719
     - 44.7
   * - fast and hot, low supply
     - ff, bcs, 85 C, 1.71 V
     - 64.63
     - 1.255
     - 0.0015
     - 0.891
     - 51.1
   * - slow transistors, fast passives
     - ss, hbt wcs, res and cap bcs, 0 C, 1.71 V
     - 65.32
     - 1.153
     - 0.0015
     - 0.632
     - 42.5
   * - fast transistors, slow passives
     - ff, hbt bcs, res and cap wcs, 85 C, 1.89 V
     - 59.46
     - 0.930
     - 0.0018
     - 0.943
     - 53.6

Reading windows and the common-mode kick
----------------------------------------

``make envelope`` kicks the macro at band 4 and current code 4 with vtune at 1.2 V, steps vtune to
0 V 3.8 ns later, and compares each reading window with the same window 3 ns later. A frequency
window is judged on frequency, and the amplitude and detector window on frequency, tank
amplitude and det - detref. The benches read only from the operating point, so the vtune step
is held to the plan's budget of 1% from 0.6 ns after the step as a property of the circuit. A
second run kicks bp and bn together with 80 fC, with 10 ohm across the tank to hold the
differential mode down (it draws no common-mode current), and compares the common-mode swing
0.4 ns after the kick with the swing just after it.

.. list-table:: Reading windows against readings 3 ns later (make envelope on commit d26b663, schematic)
   :header-rows: 1

   * - Window
     - tt
     - slow
     - fast
   * - frequency readings (0.2 to 0.4 ns after the kick)
     - 0.01%
     - 0.02%
     - 0.04%
   * - amplitude and detector readings (0.6 to 0.8 ns after the kick)
     - 0.56%
     - 0.33%
     - 0.11%
   * - 0.6 to 0.8 ns after the vtune step
     - 4.75%
     - 4.13%
     - 4.45%
   * - common-mode swing 0.4 ns after the kick
     - 0.24 of early
     - 0.17 of early
     - 0.33 of early

The bench windows meet the 1% budget at every corner. After a vtune step of 1.2 V the frequency
is still 0.39 GHz high at tt 0.6 ns later (59.06 against 58.67 GHz) and the amplitude 4% low,
because each varactor gate returns to its bias through its 2.6 kohm gate resistor and vtune
settles through its 1 kohm pin resistance. The plan's envelope budget after a vtune step is
therefore missed and listed. The common-mode kick dies away at every corner.

Trimmed conditions against signoff --at
---------------------------------------

The trimmed bench sets each of its four conditions in its own decks, from the corner's header
with the ``.temp`` and ``vdd`` lines replaced. ``make conditions`` checks one condition against
the header that ``signoff sim --at`` writes for it. It runs the trimmed bench at typical, then
the pushing bench with ``--at temp=85 --at vdd=1.71`` for signoff's header at that condition,
and reads the trimmed codes at vtune 0 and 1.2 V once with each header.

.. list-table:: One condition, bench header against signoff --at (make conditions on commit 9c7a209, extracted core, tt, 85 C, 1.71 V, band 0, current code 2)
   :header-rows: 1

   * - vtune
     - Header
     - Frequency (GHz)
     - Tank (V)
     - LO (V)
   * - 0
     - bench
     - 58.3307
     - 1.0208
     - 0.7313
   * - 0
     - signoff --at
     - 58.3307
     - 1.0208
     - 0.7313
   * - 1.2 V
     - bench
     - 65.1833
     - 1.0212
     - 0.7587
   * - 1.2 V
     - signoff --at
     - 65.1833
     - 1.0212
     - 0.7587

The two headers differ only in the title comment and in how the temperature is written (85
against 85.0), and the readings agree to the last digit. They also equal the trimmed bench's own
readings at that condition in the same run. The other three conditions were not checked this
way.

Injection phases of the pn bench
--------------------------------

The pn bench estimates the impulse sensitivity from charge injections into copies of the tank
after the trim. Up to commit 78dc36a it read ten injections 36 degrees apart, each a run of 1.6
ns from the operating point, against one unperturbed run, reading the phase from 1.2 ns on.

.. list-table:: Injection subsets against the ten separate runs (make isfphases on commit 18ada61, extracted core, tt)
   :header-rows: 1

   * - Injections read
     - Device share against the bench
   * - 5 phases, 0 to 288 degrees
     - -0.94 dB
   * - 5 phases, 36 to 324 degrees
     - +0.78 dB
   * - phase read 0.8 to 1.0 ns
     - -0.62 dB
   * - phase read 1.0 to 1.2 ns
     - +0.37 dB
   * - phase read 1.2 to 1.4 ns
     - -0.10 dB
   * - phase read 1.4 to 1.6 ns
     - +0.16 dB

A differential charge half a period later meets the other half of a symmetric pair, so
s(theta + pi) should equal -s(theta). In separate runs it did not hold sample by sample (at 72
degrees s read -0.9e12 rad/C, and +6.3e12 rad/C half a period later), because each run took its
own time steps after the injection and the step error did not cancel against the unperturbed run.

``make isfphases`` now runs the injections as copies of the tank in one deck, copy 0 left
unperturbed, so that every copy shares one time base: ten copies over a whole period, run to
1.6 ns, against which the pn bench's five copies over half a period, read from 0.8 to 1.0 ns,
are compared (pn bench's run folder at fast, vtune 0.6 V, trimmed current code 3, extracted core
of commit ae680bb; design run, not repeated in CI).

.. list-table:: Copies in one deck (make isfphases, fast, commit ae680bb)
   :header-rows: 1

   * - Injections read
     - Device share against ten copies read from 0.8 ns to 1.6 ns
   * - 5 phases over the first half period
     - +0.021 dB
   * - phase read 0.6 to 0.8 ns
     - -0.25 dB
   * - phase read 0.8 to 1.0 ns
     - -0.08 dB
   * - phase read 1.0 to 1.2 ns
     - -0.02 dB
   * - phase read 1.2 to 1.6 ns
     - +0.04 dB

In one deck the largest magnitude of s(theta) + s(theta + pi) is 2.07% of the rms of s, so five phases over
half a period sample s squared as ten do, and a window from 0.8 to 1.0 ns reads within 0.1 dB of
the long one. The pn bench therefore reads five copies over half a period and stops them at
1.0 ns. At fast its two sets of injections fell from 327.4 and 296.3 s to 155.4 and 128.4 s of
CPU, and the device term at mid vtune read -95.671 against -96.046 dBc/Hz (design runs of the pn
bench at fast on the folded tree, the bench code of commits 78dc36a and ae680bb).

Route tree forms
----------------

``make route-forms`` runs kicked readings at typical with the route tree in its two forms: one R
and L for each segment with every coupling between segments, and the folded tree that the benches
run (one inductor for each port and each loop-closing segment, coupled by the folded matrix).
Both come from the same drawn geometry (``make layout``). Each reading is read from 0.6 to 0.8 ns
for the frequency, the differential tank and LO amplitudes, the tank's third harmonic over its
fundamental (H3) and its common-mode second harmonic over the differential fundamental (H2 cm),
at the benches' step (reltol 3e-4, trtol 7, 0.5 ps) and at a tight one (``--tight``: reltol 1e-4,
trtol 1, 0.1 ps). Extracted core and header of the pushing bench's run folder at tt in the
``.ci/run`` clone of commit 83d2036; design run, not part of CI.

.. list-table:: Folded tree against the segment tree (make route-forms, tt, commit 83d2036)
   :header-rows: 1

   * - Band, current code, vtune
     - Step
     - Frequency, folded (GHz)
     - Frequency difference
     - Tank difference
     - LO difference
     - H3, folded against segments
     - H2 cm, folded against segments
   * - 0, 4, 0 V
     - benches
     - 58.6261
     - -103 ppm
     - -0.022%
     - +0.009%
     - 0.05307, 0.05312
     - 0.00735, 0.00735
   * - 0, 4, 1.2 V
     - benches
     - 64.8627
     - +88 ppm
     - +0.002%
     - +0.013%
     - 0.00898, 0.00887
     - 0.00665, 0.00666
   * - 4, 4, 0.6 V
     - benches
     - 62.3220
     - +69 ppm
     - -0.005%
     - +0.040%
     - 0.01683, 0.01661
     - 0.00795, 0.00789
   * - 4, 7, 0.6 V
     - benches
     - 62.0765
     - -25 ppm
     - -0.044%
     - -0.018%
     - 0.02660, 0.02668
     - 0.00947, 0.00948
   * - 7, 4, 0 V
     - benches
     - 56.6181
     - +468 ppm
     - +0.212%
     - +0.189%
     - 0.01630, 0.01615
     - 0.00402, 0.00390
   * - 7, 4, 1.2 V
     - benches
     - 62.0166
     - +644 ppm
     - +0.189%
     - +0.197%
     - 0.00309, 0.00293
     - 0.00355, 0.00357
   * - 0, 4, 0 V
     - tight
     - 58.6975
     - -127 ppm
     - -0.021%
     - -0.008%
     - 0.05194, 0.05214
     - 0.00739, 0.00741
   * - 0, 4, 1.2 V
     - tight
     - 64.9637
     - +20 ppm
     - -0.013%
     - -0.002%
     - 0.01194, 0.01186
     - 0.00637, 0.00637
   * - 4, 4, 0.6 V
     - tight
     - 62.4850
     - -100 ppm
     - -0.021%
     - -0.019%
     - 0.01953, 0.01964
     - 0.00766, 0.00763
   * - 4, 7, 0.6 V
     - tight
     - 62.1691
     - -108 ppm
     - -0.009%
     - -0.019%
     - 0.02562, 0.02564
     - 0.00926, 0.00924
   * - 7, 4, 0 V
     - tight
     - 56.7870
     - -95 ppm
     - 0.000%
     - -0.019%
     - 0.01944, 0.01983
     - 0.00450, 0.00452
   * - 7, 4, 1.2 V
     - tight
     - 62.1904
     - +25 ppm
     - +0.001%
     - 0.000%
     - 0.00351, 0.00351
     - 0.00326, 0.00326

The two forms are the same network (their port impedances agree to 1e-7 in the route generator's
tests), so what is left is the step, which follows the different matrix. At the benches' step band
7 differs by up to 644 ppm and 0.21%; at the tight step every point is within 127 ppm and 0.021%,
and the harmonics within 0.0004 of the fundamental. The benches' step itself reads the frequency
0.1 to 0.3% low against the tight one (62.32 against 62.49 GHz at band 4, current code 4). The
reference reading took 9.4 to 9.9 s of CPU on the segment tree and 6.0 to 6.1 s on the folded
one, alone on this machine at one time.

Skewed films
------------

``make films`` runs the trimmed bench at typical and 25 C with the rppd film at its wcs sheet
resistance and rhigh at its bcs value, and the reverse, through ``design/point.py``.

.. list-table:: Trimmed bench with the films skewed apart (make films on commit d26b663, schematic)
   :header-rows: 1

   * - Films
     - Codes
     - Frequency (GHz)
     - Tank (V)
     - LO (V)
   * - rppd wcs, rhigh bcs
     - band 5, current 7
     - 58.20 to 66.01
     - 1.009 to 1.046
     - 0.961
   * - rppd bcs, rhigh wcs
     - band 6, current 5
     - 58.13 to 65.25
     - 1.029 to 1.077
     - 0.880

Both skews hold the trimmed rows at typical and 25 C. Before the low-vtune boost and the settled
readings, rppd at wcs with rhigh at bcs gave 0.889 V at vtune 0, under the 0.9 V of amp_low.

Bias and tail loops
-------------------

``make loops`` reads the loop gain and the step response of every feedback loop in the bias
block and the tail. The whole macro is simulated at band 4 and current code 7, so the tail feeds
the core's emitter network and vb and vcas carry the base currents of the core and the buffer.
A 10 ohm resistor across the tank holds the differential mode down, so the core sits at rest.
The runs cover tt (25 C, 1.8 V), slow (ss with wcs passives and HBT, 0 C, 1.71 V) and fast (ff
with bcs, 85 C, 1.89 V). The table below is from the schematic of commit 47ed193, with the bias
and tail of that commit (``python3 design/loops.py`` on that commit's circuits/).

We found these loops:

- The low-vtune boost. The base line (itail) sets vref through xrvtop and xrvbot, and its
  copy xqboost sets the boost current through xmpdiode and xmpcopy. Both paths feed the share
  of xmpv into eref, which lifts the base line, so the boost is a positive feedback loop.
- The base line itself, held by the diode-connected xqref against the bias currents and the
  base currents of every tail branch.
- The vb and vcas shunts (xmob, xmoc) and the vbank follower (xqkf).
- The diode connections xmpb, xmpc, xmin, xmpz, xmpw, xqw1 and xqkd, each a one-node loop.

The enable driver, the vlogic divider, the varactor gate string, the Widlar pair and the supply
damping close no loop. xmpdiode sits inside the boost loop, which makes the rest of its node a
negative conductance, so it is read through the boost cut and not on its own.

The loops with a device output (the boost at the drain of xmpv, the base line at the collector of
xqref, the diodes at their drains) are cut by a series voltage probe with a current injection
beside it, and the two AC runs are combined by Middlebrook's double-injection formula. At vtune 0
a second cut of the boost with 1 kH and 1 F, read at the xmpv drain, gave the same loop gain
within 0.3%. A follower senses its own source, so no cut separates the sense from the drive. At
vb, vcas and vbank we split the node at the follower's source and take the follower's admittance
over that of the rest of the node as the loop gain, whose Nyquist plot decides stability in the
same way. The boost is read at vtune 0 to 1.2 V in 0.15 V steps, the others at vtune 0 and 1.2 V,
and the tables give the least margin.

For the settling time, a 20 mV vtune step through the 1 kohm pin at 0, 0.3 and 0.6 V and a 3 uA
step into the base line are read on itail over 10 us each. 10 uA out of vb, vcas and vbank and
about 1% of the current of each diode node are read on the node stepped over 200 ns. Each node
settles to within 1% of its own change in the time given, and the longest of the three vtune
levels is shown.

.. list-table:: Loop gain and settling (make loops on commit 47ed193, schematic)
   :header-rows: 1

   * - Loop
     - Corner
     - Unity gain
     - Phase margin
     - Settling to 1%
   * - boost
     - tt
     - none, loop gain -0.16
     - gain margin 15.9 dB
     - 76.3 ns
   * - boost
     - slow
     - none, loop gain -0.15
     - gain margin 16.3 dB
     - 100.5 ns
   * - boost
     - fast
     - none, loop gain -0.16
     - gain margin 15.8 dB
     - 54.9 ns
   * - base line
     - tt
     - 21.1 MHz
     - 95.5 degrees
     - 34.8 ns
   * - base line
     - slow
     - 16.4 MHz
     - 97.7 degrees
     - 43.1 ns
   * - base line
     - fast
     - 24.4 MHz
     - 94.6 degrees
     - 32.3 ns
   * - vb
     - tt
     - 10.6 MHz
     - 143.8 degrees
     - 21.6 ns
   * - vb
     - slow
     - 13.3 MHz
     - 131.2 degrees
     - 22.7 ns
   * - vb
     - fast
     - none, loop gain 0.95
     - none
     - 21.4 ns
   * - vcas
     - tt
     - 12.9 MHz
     - 131.2 degrees
     - 22.9 ns
   * - vcas
     - slow
     - 15.0 MHz
     - 120.8 degrees
     - 23.0 ns
   * - vcas
     - fast
     - 7.9 MHz
     - 149.7 degrees
     - 24.2 ns
   * - vbank
     - tt
     - 335 MHz
     - 93.3 degrees
     - 2.0 ns
   * - vbank
     - slow
     - 317 MHz
     - 93.2 degrees
     - 6.8 ns
   * - vbank
     - fast
     - 323 MHz
     - 93.5 degrees
     - 5.9 ns

Every loop is stable at the three corners, and no phase margin is under 45 degrees. The boost
loop gain is largest at vtune 0 and falls to zero at 1.2 V. It never reaches 1 in magnitude, so
the loop has no unity-gain crossing and its gain margin is read at DC. The diode loops have 71.1
degrees (xmpb at slow) to 99.9 degrees and settle in 1.1 to 47 ns, except the input mirror, which
takes up to 113 ns (fast) because the bench's 100 kohm reference shunt and the gates of the five
long mirror devices sit on its node.

The shunts hold vb and vcas with a loop gain near 1 only, so the DC impedance of vb is about
510 ohm and that of vcas about 360 ohm. At the fast corner the vb loop gain stays under 1. Both
nodes overshoot a load step, vb by 17 to 19% and vcas by 38 to 43%, without ringing. The follower
gates (gb, gc) sit on the replica diodes and their source resistors, so above about 10 MHz the
source step reaches the gate through Cgs and the follower loses its transconductance before xcvb
and xcvc take over. The node impedance peaks near 30 MHz at 1.2 (vb) and 1.6 (vcas) times its DC
value. A series resistor in the gate line of xmob or xmoc can be expected to lower that frequency
and raise the peaking, unless its capacitor returns the gate to vcc.

We ran ``make loops`` again on the final bias and tail of this change (working tree over commit
47ed193, with the reference at about 1.8 mA, the tail outputs at 1.7 times the first plan, the
gate filters behind pz and pw, 5.3 pF on vref and the route tree of the drawn core). Every loop is
still stable. The least phase margin is 71.4 degrees (xmpb at slow), the boost loop gain at
vtune 0 is -0.134 to -0.141 (gain margin 17.0 to 17.4 dB), the base line crosses at 122 to
165 MHz with 91 to 92 degrees, and the PTAT mirror at 56 to 64 MHz with 77 degrees. About 95% of
a boost step arrives within 20 ns, and the rest follows vref through its filter, so itail takes
5.4 us (tt), 6.9 us (slow) and 3.0 us (fast) to come within 1% of a 20 mV vtune step. The base
line step settles in 2.8 us at tt, 6.0 us at slow (2.9% overshoot) and 10.9 ns at fast. The
shunts are unchanged (vb 17 to 18% and vcas 38 to 43% overshoot). Every bench reads from the
operating point, so these microsecond tails sit outside them, as they would on a tester that
waits after setting vtune.

After the tail's headroom change (vb's replica drop at 0.15 V, tail switches twice as wide,
commit 4105eeb) ``make loops`` again finds every loop stable. The least phase margin is 73.4
degrees (xmpc at slow), the boost loop gain at vtune 0 is -0.141 to -0.145 (gain margin 16.8 to
17.0 dB), the base line crosses at 145 to 197 MHz with 91 to 92 degrees, and itail comes within
1% of a 20 mV vtune step in 4.7 us (tt), 6.1 us (slow) and 2.4 us (fast). The vb shunt's loop
gain is 0.64 to 0.83 and its overshoot 12 to 13%, and vcas overshoots by 38 to 43% as before.

Band bank
---------

``make bank`` prints, for each band bit at 62 GHz, the differential capacitance of the bit with
its switch on (band pin at the code level) and off (band pin at 0 V), their ratio, and the Q of
the branch. Each bit's tank ports (bp_bk and bn_bk of the core) get +0.5 V and -0.5 V AC, and the
other tank taps of the core get the same drive from sources of their own, so that couplings
between taps carry no current; only the bank's sources are read. The three bits are switched
together. The route tree is included with its tank bar cut off at the taps, so the lines from
each plate to its switch keep their L, R and couplings. vbank comes from 0.55 V through 2 kohm
as in the core bench. Y is (I_p - I_n) / 2 / (V_p - V_n), C is Im(Y) / w and Q is
Im(Y) / Re(Y). The deck reads the core netlist it is given, the schematic or the extraction that
``signoff extract`` writes.

.. list-table:: Band bank at tt, 25 C, 62 GHz (make bank, commit a8d61dc)
   :header-rows: 1

   * - Bit
     - Netlist
     - Con
     - Coff
     - Con/Coff
     - Q_on
   * - 0
     - schematic
     - 5.48 fF
     - 3.24 fF
     - 1.69
     - 12.3
   * - 0
     - extracted
     - 5.79 fF
     - 3.86 fF
     - 1.50
     - 12.4
   * - 1
     - schematic
     - 11.48 fF
     - 6.04 fF
     - 1.90
     - 10.8
   * - 1
     - extracted
     - 11.85 fF
     - 7.36 fF
     - 1.61
     - 10.7
   * - 2
     - schematic
     - 22.94 fF
     - 11.33 fF
     - 2.02
     - 10.4
   * - 2
     - extracted
     - 23.40 fF
     - 14.08 fF
     - 1.66
     - 10.3

As drawn, no bit meets the plan's budget of a ratio of at least 1.8 and Q_on of at least 12.
Extraction adds 0.6, 1.3 and 2.8 fF of off capacitance to bits 0 to 2. In a hand-run copy of the
deck with the plate-to-switch lines' R and L set to zero, Q_on rose to 14.8, 14.2 and 13.9
(extracted) and the ratios stayed at 1.47 to 1.60, so the lines cost bits 1 and 2 their Q_on
and the drawn capacitance costs every bit its ratio. The bank's redraw, with each switch under
its MIM, is left for a later change and listed. The deck's known answer (a stand-in core of
100 ohm and 10 fF, 20 fF with 10 kohm, and 40 fF) reads 8.68 fF at a Q of 2.6, 20.00 fF at 77.5
and 40.00 fF, as calculated by hand. A missing netlist, an ngspice error and a garbled output
file each stop the script with status 1.

Route tree: old varactor path and bracket
-----------------------------------------

``make strap`` runs the core bench at typical on the extracted core with the route tree, then
the same deck with the four strap segments replaced by the varactors' old source-drain path, each
side's drop and rail taken at 12 ohm and 80 pH as the design review estimated it.

.. list-table:: Core bench at tt, extracted core (make strap, commit a8d61dc)
   :header-rows: 1

   * - Varactor source-drain path
     - Band 4, vtune 0.6 V
     - Band 7, vtune 0
   * - strap across the axis, as drawn
     - 63.40 GHz, 0.963 V
     - 57.12 GHz, 0.705 V
   * - old drop and rail, 12 ohm and 80 pH a side
     - 62.65 GHz, 0.751 V
     - does not start (0.0000 V after 2.4 ns)

``make bracket`` writes the route tree with every inductance at 0.5 and 2 times its estimate (the
couplings and resistances unchanged) and runs the band bench at typical on each.

.. list-table:: Band bench at tt, extracted core (make bracket, working tree over commit 47ed193 with the redrawn core, the tail outputs then at 1.5 times the first plan and the reference unscaled)
   :header-rows: 1

   * - Route L
     - Code 0 centre
     - Code 7 centre
     - Band
   * - 0.5 times
     - 62.88 GHz
     - 60.37 GHz
     - 57.72 to 65.99 GHz
   * - as estimated
     - 61.63 GHz
     - 59.19 GHz
     - 56.45 to 64.85 GHz
   * - 2 times
     - 59.19 GHz
     - 56.79 GHz
     - 53.85 to 62.52 GHz

The code centres move by +1.18 to +1.25 GHz at half the route inductance and by -2.39 to
-2.44 GHz at twice it, about as much as the process moves them. The band misses 57 GHz at half and
64 GHz at twice, so the plan's budget that the band plan holds over the bracket is not met; it is
listed in signoff/pending.

Phase-noise estimate against reltol
-----------------------------------

``make pn-tolerance`` runs the pn bench at typical as it runs in signoff, and with every deck after
the trim at reltol 3e-5. At 3e-5 the run stopped at the bench's 45 minutes after its
estimate at vtune 0.6 V, which read -91.33 dBc/Hz (devices -96.31 dBc/Hz, tail line share
-4.4 dB) against -91.22 dBc/Hz with every deck after the trim at 1e-4 (devices -95.73 dBc/Hz, tail line
share -4.6 dB), on the core of commit 4105eeb with the trim at band 0 and current code 3. The estimate at the vtune of
peak Kvco was not reached at 3e-5. The design notes give the same point at 3e-4.
