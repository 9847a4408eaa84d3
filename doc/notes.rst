Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was
made. Figures are from schematic runs at the typical corner unless stated.

Core did not start at 62 GHz
----------------------------

The first core (C1 of 14 fF, C2 of 30 fF, Nx 8, 7 mA) oscillated at 88 GHz and, once the tank was
scaled down in frequency, showed only -1.5 mS of negative conductance per side at 62 GHz, less
than the 5 mS loss of a Q = 10 base coil. The cause is the Colpitts optimum: the conductance peaks
where the series loss equals the reactance of C1 and C2 in series, which wants C1 + C2 near
gm/w. C1 was raised to 75 fF and C2 to 98 fF with LE at 20 pH, which gives about -10 mS per side
(ac sweep of the core at 62 GHz).

Band bank had a Q of 2 to 5
---------------------------

The first bank used MIMs of 50 to 80 fF with switches sized for a 3:1 on/off ratio. With a
switch on-resistance of 670 ohm um, the series resistance was comparable to the MIM reactance,
so the on-state Q was 2 to 5 and band 7 did not start. The MIMs were made smaller than the
switch resistance can spoil (18 to 37 fF) and the switches wider (15, 30 and 60 um), which gives
a Q of about 10 for a step of 18 fF per side on the MSB.

Tank amplitude was 0.4 V at 7 mA
--------------------------------

With 40 pH base coils of Q = 10, the differential tank resistance is about 200 ohm once the
varactor and bank losses are added, so the plan's 6 to 8 mA tail gave 0.4 to 0.7 V differential
peak. The tail was raised to I0 = 12.4 mA and code 7 = 16.8 mA (tail block scaled, itail raised
from 100 to 300 uA so that base current stays a small part of the reference). Supply power at
code 7 is 47 mW at typical (osc bench in the CI run of commit 844f29b), inside the 80 mW limit. The plan's budget of 6 to 8 mA for the core
tail no longer holds, and the review table says so.

Tail ratio fell with code
-------------------------

After scaling the tail to 13 mA from a 100 uA reference, the code 7 to code 0 ratio was 1.305
instead of 1.35, because the output base current was up to 60% of the reference. The reference
was raised to 300 uA (bias mirror ratio times three, reference transistor Nx 3), which restores
1.355.

Varactor gate beyond 1.32 V
---------------------------

The volts bench at typical and 1.89 V found 1.365 V from gate to bulk on the varactors at band
0, vtune 1.2 V, because the gate bias of 0.8 V adds to almost the whole tank swing. The gate
bias was lowered to 0.65 V (varbias of nincol_bias). The largest sg13_lv pair at the fast corner
is then 1.294 V (volts bench in the CI run of commit 844f29b), and the tuning curve moved down
by about 0.6 GHz.

Tail logic at the pin level
---------------------------

The tail's switch drivers ran from a rail at 0.66 of vcc, which put a NAND drain 1.315 V from
bulk in transient at 1.89 V. The rail was lowered to 0.62 of vcc.

Tail headroom at the slow corner
--------------------------------

At the slow corner the tail node sat at 0.39 to 0.47 V, under the 0.55 V the tail was designed
for, because the 400 pH LEE coils drop 0.11 V at 7 mA per side (R of 15.6 ohm for Q = 10). LEE
was cut to 250 pH, which still keeps the emitter network capacitive above 32 GHz and gives
about 35 mV more headroom and about 5% more amplitude.

Start-up dip at the slow corner
-------------------------------

At the slow corner the tank reached 0.86 V 1.1 ns after the enable edge, fell to 0.54 V at 2.1 ns
and crept back to 0.81 V over the next 6 ns, so t90 was 3.7 ns. We ran the startup deck at the
slow corner (schematic, 8 ns from the enable edge) with one change at a time. The dip stayed with
every HBT's self-heating off, so it is electrical. It stayed with ideal sources on vb, vvar and
vbank, with vtune held by an ideal source, and with the bank's off-bias resistors four times
larger. The tail current was flat within 1.4% throughout.

The cause was the band bank after a code step. The startup bench raises the code pins with the
enable, so each bit that turns on starts with its switch nodes at vbank (0.56 V) and a gate drive
of only 0.58 V. The 0.3 um pull-down that should bring them to 0 V is weak against the 21 kohm
off-bias resistors and the node capacitance, so the on-resistance spoiled the tank Q for
nanoseconds, and the swing pumped the nodes down through the junctions before the pull-down did. The pull-downs are now 3 um
wide, which holds the on nodes at 10 to 15 mV. With that change the same deck (4.5 ns run, slow
corner) reaches 0.87 V at 1.9 ns with no dip. What remains is a creep of about 1% over the next
few nanoseconds, because the tail current rises 1.4% while the tail's reference line recovers
from the enable edge.

Band low end lost after the LEE change
--------------------------------------

Cutting LEE to 250 pH moved every frequency up by about 0.7 GHz, and the band table at typical
started at 57.45 GHz, above the 57 GHz limit. The bank MIMs were enlarged by 30% in area with
the switches widened to match (MSB step about 23 fF a side), and the base coils were set to
39 pH. The band table now runs from 55.8 to 65.0 GHz at typical.

More tail current failed the device-voltage row
-----------------------------------------------

Raising I0 by 15% (to put the typical trim mid-range in the DAC) drove the core Vce to 1.63 V
and a varactor drain-gate pair to 1.327 V at the fast corner, 1.89 V, code 7. The tail was set
back to I0 = 12.4 mA, so the trim still lands on code 7 at typical, and the amplitude rows at
the slow corner stay pending.

Noise seeds held the time step
------------------------------

Gaussian trrandom seeds with a 1 ps step add a breakpoint every picosecond for the whole run,
which held the step near 0.2 ps and doubled the run time of the osc deck. The seeds are now a
PWL of 1 ns made by benches/seeds.py, after which the step is set by the circuit alone.

Frequency reads from noise took 2 ns
------------------------------------

Starting every frequency read from noise costs about 2 ns of growth. The trim, band, pushing and
phase-noise runs now start enabled, with a 80 fC differential kick at 1 ps, and read frequency
from 0.3 ns on. The osc and startup decks still start from noise, so that both modes of the tank
get the chance to grow.

Code pin kicked at the enable edge
----------------------------------

The merged tail first put each DAC bit's code switch above its enable switch. While en was low
the DAC emitter node floated near 0.8 V, and at the enable edge it kicked the cur2 pin to
1.287 V at the fast corner, past the 1.25 V budget for sg13_lv pairs. With the code switch at the
bottom of the stack the pin reaches 1.267 V and dI is unchanged.

No oscillation at vtune 0 on band 4
-----------------------------------

The detector transfer sweep (``make detector``) found that the tank decays after vtune steps to
0 V at band 4, at every current code and at all three process corners at 25 C. At typical and
code 7, kicked and held at vtune 0, it falls from 0.61 V at 0.1 ns to 0.035 V by 1.9 ns, and the
first cut does the same. The trim's vtune 0 readings were taken while the tank was still
decaying. The cause is short loop gain in the core at the largest tank capacitance, which the
start-up margin sweep (``make margin``) measures.

Cap-coupled mixer LO port
-------------------------

The same-supply mixer fixture couples the LO into its quad through 300 fF and biases the bases
from its own divider, so the port presents 49 fF with 375 ohm in parallel per side instead of
53 fF and 316 ohm. lo_vpk at typical fell from 0.8755 to 0.8663 V (osc bench, schematic).

Fast-corner start-up
--------------------

The first cut's pair was short of capacitance, not of current. Its gm times the reactances of
Cpi and the emitter network far exceeded their sum, so the negative conductance fell as the
square of frequency and did not rise with the tail. At the fast corner, 85 C and band 7 it was
-4.03 mS at current code 0 and -3.93 mS at code 7, against 6.06 mS of tank loss (coils 4.2,
band bank 1.15 with its switches at a Q of about 10, varactors 0.70). C1 was raised to 98 fF and
C2 to 123 fF, LE shortened to 10 pH, LEE lengthened to 400 pH and the bank made smaller, which
lifted the least fast margin from 0.66 to 1.01 (``make margin``, schematic). With Q = 10 coils
the margin is set by the share of the tank capacitance that belongs to the pair, and a sweep of
the pair alone over C1, C2, LE, LEE, current and Nx tops out near 1.5, so the margin budget of 2
at typical and 1.5 elsewhere is not met and stays listed.

Varactor C-V over vtune
-----------------------

An sg13_lv_nmos varactor with source and drain at vtune changes its capacitance only where the
gate bias minus vtune is near the threshold voltage, and the gate bias plus the swing must stay
under 1.25 V to bulk, so no segment can move past about 0.85 V of vtune. The core now has two
segments with gate biases of 0.65 and 0.75 V and 0.5 um channels, which give a capacitance ratio
near 2.9 instead of 2.4 at equal Q. Peak Kvco over the code's average fell from about 3 to 1.48
to 1.84 (large-signal deck of the core, tt and fast), against the budget of 1.5.

Varactor gate voltage at code 7
-------------------------------

When the channel is off, the coupling caps pass about 0.9 of the tank swing to the gate. At code
7 on the fast corner the low-bias segment reached 1.33 V with biases of 0.65 and 0.75 V, and
1.43 V with 0.55 and 0.75 V, so the two biases are kept 0.1 V apart. These figures were taken
with a trial tail of 16.4 mA at code 0.

Margin sweep at the operating point
-----------------------------------

Every operating point of the macro opens with a singular-matrix warning and gmin stepping, so
the margin sweep counts only a stepping that gives up as a failure.

Benches blind to the tail's vtune term
--------------------------------------

The tail's vtune term acts on the mirror's base line, which carries about 9.6 pF of cap_cmim
(xcline) and settles in nanoseconds. The trimmed bench holds each vtune level for 0.6 ns, so its
readings are taken near the tail current of the previous level, and the term is mostly invisible
to the amp rows. A boost that adds current at low vtune (a degenerated sg13_lv_pmos pair comparing
vtune with about 0.25 V, feeding the reference's emitter node) flattened the amplitude in DC:
with vtune held from the operating point the spread fell to 2.1% at slow, 0 C, 1.71 V and 1.6% at
tt, 0 C, 1.71 V, but stayed at 15.7% at fast, 85 C, 1.89 V, and the trimmed bench still read the
old amplitudes. The boost was held back until the benches read each vtune level from its own
operating point (see the readings note below).

With those readings the boost is now in the tail. At slow, 85 C, 1.71 V the trimmed amplitude
runs 0.913 to 0.930 V over vtune where the tail without the boost gave 0.881 to 1.009 V, and at
slow, 85 C, 1.89 V it runs 0.895 to 0.915 V against 0.860 to 0.986 V (trimmed bench, one point
each, extracted core). At fast, 85 C, 1.89 V the trim picks current code 2 and the amplitude runs
0.98 V at every level. The phase-noise estimate at fast is -85.3 dBc/Hz with the boost, the device
voltages at fast and 1.89 V stay at 1.290 V (sg13_lv) and 1.488 V (npn13G2 Vce), and t90 at slow
is 1.16 ns (pn, volts and startup benches, one corner each, extracted core).

Phase-noise probe lost with the varactor segments
-------------------------------------------------

The pn bench reads the tuning-path noise on a behavioural probe of the varactor gate voltage
against vtune. After the varactor was split into two segments, the probe still named the single
gate pair of the first cut, which no longer existed, so ngspice added two floating nodes and the
.noise operating point failed at every corner (signoff run of commit 6e84b7d, no pn value). The
probe now takes the mean of the four segment gates against vtune, which weighs the segments alike.

Detector error at the fast corner
---------------------------------

On the resized core ``make detector`` (schematic, 25 C, band 4) puts the one threshold at
0.2359 V, and the fast corner reaches it at 0.974 V of tank amplitude. That is an error of
-2.63% against the budget of plus or minus 2%, where the core before the resize gave -1.08%.
The fast detector reads high for its amplitude. At vtune 1.2 V it gives 0.2395 V at 0.988 V
(code 1), while typical gives 0.2318 V at 0.983 V (code 6) and 0.2430 V at 1.022 V (code 7).
The readings at one amplitude also spread over current code and vtune, by up to 3.59% of
amplitude at fast. The cause has not been run down and the detector is unchanged, so the miss
stays in signoff/pending.

Band 4 low after extraction
---------------------------

The first extracted run of the osc bench at tt read band 4 at 60.19 GHz against 62.74 GHz on the
schematic without wire loads. The schematic had assumed 3 fF of wiring on each base node, while
Magic's extraction gives 13.2 fF (6.2 fF of it to ground, the rest to the emitter node, the
varactor and bank bottom plates and the other nodes). Per side the tank holds about 190 fF, so
the extra 10 fF alone moves it by about 2.5%. The base coils are now drawn to 24 pH, which with
the 7.2 pH of base route gives 31.2 pH, and the extracted run reads 62.00 GHz (doc/layout.rst).

Run time of the first drawing
-----------------------------

The first drawing used 2 um fingers for the band switches (8, 16 and 32 fingers) and the
varactors (6 and 7). Magic's netlist keeps one transistor per finger, so the core carried 85
sg13_lv transistors against 10 on the schematic, and the osc bench at tt took 163 s of CPU
against 87 s. The switch gates sit at DC, so 8.5 um fingers (2, 4 and 8) cost nothing in the
tank, and the varactors went to 4 and 3.5 um fingers with the gate contacted at both ends, which
keeps the gate resistance of the 2 um fingers. The core now carries 31 transistors and the osc
bench takes 118 s. The rest of the increase is the per-finger devices that remain and the wiring
capacitance.

Slow corner short of tail current
---------------------------------

With settled readings and the low-vtune boost, the trim at slow still reaches current code 7
without its detector threshold, and the trimmed amplitude fell to 0.895 V at slow, 85 C, 1.89 V,
vtune 0.3 V, under the 0.9 V of amp_low. Three changes were tried for it:

- I0 raised by 15%, which drove the core Vce to 1.63 V at fast, 1.89 V, code 7 (see above).
- The low-vtune boost, which lifted the least amplitude at that point from 0.860 to 0.895 V.
- The DAC step raised from 571 to 636 uA (idac 800 uA), so that code 7 carries 3.1% more current
  while code 0 stays put. At slow, 85 C, 1.89 V the amplitude then runs 0.924 to 0.943 V and the
  LO 0.594 V, and at fast, 1.89 V, code 7 the device voltages stay at 1.291 V (sg13_lv) and
  1.494 V (npn13G2 Vce) (trimmed and volts benches, one point each, extracted core). This is the
  change kept.

LO buffer short of current
--------------------------

With settled readings the LO still fell to 0.492 V at slow, 85 C, 1.71 V, vtune 1.2 V, with
0.926 V on the tank. The buffer pair has no emitter degeneration, so its current is set by the
drop on the reference's emitter resistor (xrr) and grows with it. Single readings at that point
gave 0.474 V of LO with xrr at 590 ohm, 0.492 V at 650 ohm, 0.510 V at 720 ohm, 0.546 V at 900 ohm
and 0.557 V at 1000 ohm, and at fast, 85 C, 1.89 V the LO rose from 0.822 to 0.935 V between 650
and 900 ohm. Raising the de-Q resistors to 220 ohm gave 0.522 V instead. We took 900 ohm, which
puts 9.8 mA in the pair at rest at typical (7.4 mA before) and adds about 4 mW.
The larger LO swing raises the cascode's Vce (xq3) to 1.570 V at tt, 1.89 V, band 0, code 7,
against the 1.6 V of volts_hbt (volts bench, make signoff of commit d26b663), so the buffer
current has little room left.

Readings taken while vtune settled
----------------------------------

The tester benches stepped vtune inside one run and read each level 0.4 to 0.5 ns after the
step. A vtune step pushes each varactor gate through its coupling cap, and the gate returns to
its bias through the 2.6 kohm gate resistor in about half a nanosecond, with a slower tail. The
band table therefore read the vtune 0 end of every code about 0.4 GHz high (56.92 against
56.53 GHz for code 0 at slow), and the detector read 0.186 V at vtune 0 where the settled value
is 0.215 V (slow, band 0, current code 7, 25 C, extracted core). The trimmed rows read the lowest amplitude 0.4 ns after
the last step, still moving. The same runs also spent most of their time waiting for the steps.

Every reading now runs from its own operating point at its vtune and codes, kicked near the final
amplitude, as a tester that waits microseconds after setting a pin. Frequency is read from 0.2 to
0.4 ns after the kick and amplitude and detector from 0.6 to 0.8 ns, where a 2.4 ns run from the
operating point shows both within 0.2% of their later values (slow, band 0, vtune 0 and 1.2 V,
extracted core). The detector is read at the two vtune ends only, because the 0.6 V reading was
never the lowest of the three in any trim of the signoff run of commit ecc05fb (it sat at least
33 mV above). In a whole run a trimmed point now takes 11.6 minutes against 16.9 (run-time note).

The varactor gates still settle slowly after a real vtune step, which the plan's envelope budget
names; ``make envelope`` records it.

Band table narrowed by extraction
---------------------------------

On the extracted core the code centres at typical and 25 C run from 62.21 GHz (code 0) down to
59.21 GHz (code 7), 3.0 GHz in all, where the schematic gave 62.82 to 58.77 GHz, and the spans fall
from 8.28 to 6.33 GHz to 6.44 to 5.49 GHz (band bench, signoff run of commit ecc05fb, against the
CI run of commit bb3ed40). Three things add capacitance that does not tune:

- the wiring of each base node, 13.2 fF against the 3 fF the schematic assumed,
- the interleaved Metal1 strips of each band switch, which couple its drain to its source by
  7.6, 3.8 and 2.6 fF (switches 2, 1 and 0) and so raise its off capacitance,
- the lines from each bank bottom plate to its switch and bias resistor, 6.7 to 16.4 fF.

At slow the highest code reads 56.92 to 63.16 GHz at 25 C, so the trim rejects every slow die and
trim_high falls to 62.85 GHz at slow, 85 C, 1.71 V. At fast the trim picks code 6, which reads
59.18 GHz at its low end at 25 C, only 0.02 GHz inside the acceptance. These readings were taken
after a vtune step. Read from the operating point, code 0 at slow reads 56.53 to 63.17 GHz and
code 6 at fast 58.79 to 64.98 GHz (signoff run of commit d26b663), so fast gains 0.4 GHz of room
at its low end and slow is still short at its high end.

- Attempt 1: the base coils were re-centred to 24 pH plus the 7.2 pH route, which puts band 4 at
  62.26 GHz at typical (osc bench). Typical and fast trim, slow is rejected.
- Attempt 2: the base coils at 22.4 pH move every code up by about 2.6%. At slow, 0 C, code 0 then
  reads 58.37 to 64.81 GHz, still short of 64.8 GHz at 25 C, while at fast, 85 C, the lowest code
  starts at 60.36 GHz, so the fast die would be rejected instead (band bench at slow and fast, not
  merged).

- Attempt 3: a larger bank step and larger varactors, sized first in the extracted netlist of
  commit 714f3ca with the device sizes scaled and the drawn wiring kept, and read with our own
  decks as the tester reads (kicked, 0.2 to 0.4 ns, 25 C, 1.8 V, current code 4). At the edges the
  trim needs the upper end of code 0 at slow over the lower end of code 7 at fast to reach
  64.8/59.2 = 1.095. With the committed core it is 63.16/58.61 = 1.078.

  - Bank caps and switches 1.4 times larger leave the ratio at 1.079, because a bank branch is
    only about 1.4 times larger on than off, so its added off capacitance takes back the added
    step. At fast, code 7 then reaches only 64.73 GHz at its upper end, and the amplitude at
    slow falls by 12%.
  - Varactors and coupling caps 1.3 times larger, with 19.2 pH base coils, give 1.101, and all
    three corners pass the 25 C acceptance with less than 0.2 GHz to spare: slow at code 0
    (56.86 to 64.97 GHz), typical at code 2 and fast at code 7 (59.01 to 66.72 GHz). The codes span
    7.15 to 8.55 GHz at typical, but the centres still run over only 2.78 GHz (63.04 to 60.26 GHz).
  - The same varactors cost about 30% of the amplitude at band 4, current code 7, vtune 0.6 V
    (kicked runs of 3.2 ns at each corner's own conditions): 0.63 V at slow, 0.82 V at typical and
    1.02 V at fast, against 0.91, 1.13 and 1.31 V with the committed core. Band 4 at vtune 0.6 V
    also moves to 64.33 GHz at typical, over the 64 GHz limit.
  - The loss is mostly the varactor's own. An ideal 14 fF on each base costs 7% of the amplitude
    at slow, where 1.2 times the varactors (about 19 fF more) cost 21%. Gate resistors four times
    longer give back 0.03 V, and a 0.3 um varactor gate gives back none.
  - The sizing of about a 4.2 GHz centre range and 6.4 GHz spans needs roughly twice the bank and
    1.6 to 1.8 times the varactors. With twice the bank, 1.6 times the varactors and a 13 pH coil
    the slow core reaches only 0.17 V at vtune 0.6 V and does not oscillate at vtune 0 (25 C,
    1.8 V).

  Nothing was drawn, because every size that meets the acceptance lowers the amplitude that
  amp_low and lo_swing already miss.

The centre range of the bank (2.6 to 3.3 GHz over the corners) is narrower than the 3.6 GHz that
the process moves band 4, so no coil value serves both corners. With the present switches a larger
bank adds no reach, and the reach that larger varactors add costs more amplitude than the core can
spare. The tank can grow only with more negative conductance from the pair and tail, or with a
varactor of higher Q. Until then trim_high stays listed.

Detector read at the vtune ends only
------------------------------------

The trim read det - detref at vtune 0 and 1.2 V alone, on the strength of the signoff run of
commit ecc05fb, where the 0.6 V reading was never the lowest. That run read each level shortly
after a vtune step, before the varactor gates had settled (readings taken while vtune settled,
above), and the settled readings do not bear it out. At typical and 25 C, band 0, current code 2,
the detector reads 0.2558 V at vtune 0, 0.2433 V at 0.6 V and 0.2477 V at 1.2 V (trimmed bench
at tt in the .ci/run of commit e25d1df, extracted core). The low-vtune boost lifts the low end
and the rise of Rp with frequency the top, so the least amplitude sits in the middle. A trim at
the ends would settle a code low wherever the middle reading decides it. The trim now reads
vtune 0, 0.6 and 1.2 V, as the plan has it, and refuses a detector file in which a code lacks
one of the three.

Reading all eight current codes at three vtune levels costs 24 readings of 0.8 ns, where the
ends alone cost 16. Because the tail current rises with the code, the trim instead asks for the
codes of a binary search (three or four), and accepts a file that decides the code without the
others. A file that leaves the code open is refused with the code to read next.

Trimmed bench repeated the trim
-------------------------------

The trimmed rows took their temperature and supply from signoff's ``at``, which runs each
combination as a separate point, so every one of the 12 corner points and 6 mismatch samples
repeated the same 25 C trim of 19.2 ns before its own 4 ns of readings. A tester trims a die once
and the system then sees it at every temperature and supply. The bench now trims once and reads
the held codes at the four conditions in its own decks (0 and 85 C, each at 1.71 and 1.89 V,
with the corner's code level), and prints the worst of each figure with where it occurs. A point
is then about 31 ns of simulation for a whole die, and the run has 9 such points instead of 18
of 23 ns.

Route tree moved the band 7 GHz up
----------------------------------

The base route was carried as one 7.2 pH in series ahead of every device, and the coil was cut
to 24 pH against it. Once every route was carried as a per-device tree from the drawn geometry,
most devices sat behind 1 to 5 pH instead of 7.2, and the core bench read band 4 at 69.77 GHz
against 62 GHz before (signoff run of the core on the first tree, tt, extracted). The tree itself
is right. The coil was the part sized against a wrong route, and LB was re-centred on the tree
(band bench at typical, doc/layout.rst).

Carried routes took a quarter of the amplitude
----------------------------------------------

With its routes carried, the core bench read 0.595 V at tt and 0.43 V at slow, where the
uncarried core read 1.053 and 0.960 V. Setting each group of route resistances to zero in turn
(core bench at tt, hand-edited copies of its deck) put most of the loss in the bank lines, which
ran up to 32 um of 0.6 um Metal3 from the MSB cap to a switch at the far row, and next in the
varactor gate routes. The MSB switch now sits in the row nearest its cap, the bank lines are 2 and
3 um wide, the gate routes 3 um, and the base risers and the vias at the pair and the gates are
larger. That brought the core to 0.84 V at tt with the same tail. The rest is the real loss of
the routes, and the tail was scaled by 1.5 to restore the amplitude at code 7 (66.2 mW at code 7,
tt, osc bench).

Mutual couplings made each step ten times dearer
------------------------------------------------

The route tree carries 1807 couplings between its 86 segments. With them, Sparse 1.3 took
105 to 194 s of CPU for the 1.6 ns core bench that takes 8.5 s without them, and the osc bench
went from 57 to 314 s. Keeping only couplings with k of 0.1 or more saved half of that and
moved the frequency by 0.07%, and keeping those of 0.2 or more moved it by 0.7%, so no threshold
was both cheap and safe. KLU runs the whole tree in 13.8 s (core bench) and 81 s (osc bench)
with the same figures to 1e-4. Transients now run under KLU. KLU breaks ``.noise``, so the noise
decks keep Sparse 1.3, where a single operating point and two frequencies cost little.

Band 7 at vtune 0 did not start
-------------------------------

With the carried routes the core did not start at band 7 and vtune 0, the lossiest state, at
any tail current (core bench at tt from a small kick, 15 to 25 mA). An AC run of the same deck
put the pair's negative conductance at 7.16 mS against 7.66 mS of tank loss at 56 GHz, a margin
of 0.94. The coils take 4.6 mS of that, the varactors 1.44 mS at vtune 0 (0.46 mS at 0.6 V) and
the bank 1.27 mS. The band bench still read a frequency there, because it reads 0.2 to 0.4 ns
after a kick of 80 fC, and a ring that decays from 0.40 to 0.17 V in that time still has a
frequency (band bench at tt on the first tree, codes 4 to 7 at vtune 0). The tail current did
not help, because the pair's conductance no longer grows with it. Larger C1 (10 um, 150 fF) and C2
(11 um, 180 fF) with the pair at Nx 8 raised it to 10.4 mS at 53.4 GHz, a margin of 1.33 before
LB was re-centred. The core bench now also starts the core at band 7 and vtune 0 from a small
kick and reads its amplitude after 2.4 ns (core_band7).

Bias-line noise missing from the phase-noise estimate
-----------------------------------------------------

The pn bench counted only the devices' noise at f0 and the tuning path. Every bias line that
moves the frequency also turns its own low-frequency noise into FM. The bench now adds a term
for the tail, vb, vbank, vcas, vvarlow and vvarhigh at both vtune points it estimates. A DC test
current moves the line by 10 mV either way at the operating point, two kicked readings give
df/dV, and a ``.noise`` deck gives the line's density at 1 MHz. The terms are quasi-static,
because 1 MHz lies far below the envelope's bandwidth, and the lines are added as uncorrelated.
The tail is read against the centre tap of the base coils, because the pair follows that tap at
its emitters, and the sensitivity is taken at the operating point, because in oscillation the
tail node's impedance falls from 14 ohm to 3.4 to 6.2 ohm and a per-volt figure read there
would overstate the tail by up to 12 dB.

With the lines in, the estimate read -81.56, -82.46 and -81.11 dBc/Hz at tt, slow and fast (pn
bench on the core of commit 47ed193 with the new bench code, extracted), and the tail line came
within 0.6 to 1.7 dB of the total. The tail mirror multiplied every noise current in itail by 40
to 64, and xcline filtered the base line only above 44 MHz. The PMOS gates that feed itail are
now filtered (500 kohm into 10 pF), the PTAT mirror is degenerated by 0.3 V, the replica switch
is split into units, the reference runs at about 1.8 mA so that the tail ratio stays near 12,
and the varactor lines get 1 Mohm into 25 pF. On that core the estimate then read -89.17,
-89.87 and -89.81 dBc/Hz with every line at least 6.95 dB under the total. The figures of the
redrawn core are in the README. The filters' own settling at power-up is not simulated, because
every bench starts from the operating point (5 us for the gate filters, 25 us for vvar).

KLU lost the operating point
----------------------------

Under KLU, gmin stepping and source stepping both failed at the operating point of some readings
(trimmed bench at tt, 85 C and 1.71 V, vtune 0.6 V; trimmed bench at slow, band 0, vtune 0; volts
bench at fast, band 0, vtune 1.2 V), and ngspice stopped with "timestep too small" at the first
time point. Sparse 1.3 finds the same points. A shunt from every node to ground (``rshunt``)
lets KLU find them too: 1 Tohm fixed the first, 10 Gohm the second, and the third needed 1 Gohm
(1 nS, a thousandth of the 1 Mohm varactor bias filters), which the transients now carry. With 1 Tohm the
first reading came out in line with its neighbours (63.32 GHz and 0.99 V where they read 63.29 GHz
and 0.99 V). 1 Gohm is not free: the osc bench at tt moved from 62.13 GHz and 1.002 V (1 Tohm)
to 62.22 GHz and 1.010 V, a shift of 0.15% that is about half of the step error the benches
already carry (doc/run_time.rst). A command bench's reading that still fails under KLU is run once more under Sparse 1.3,
which costs about five times the CPU of that reading. The deck benches (osc, startup, core) have
no such second run.

Varactor gates over the sg13_lv limit at code 7
-----------------------------------------------

With the tail scaled for the carried routes, the low varactor segment's gate reached 1.355 V
against the bulk at fast, 1.89 V, band 0, vtune 1.2 V and current code 7 (volts bench, extracted
core), over the 1.32 V of the specification. The gate sits at vvarlow plus the part of the tank
swing that the coupling cap passes, about 0.7 V there, and its strap sits at vtune. Lowering the
varactor biases trades the gate-to-bulk pair for the drain-to-gate pair: with vvarlow at 0.575 V
the worst pair was 1.370 V drain to gate, and at 0.6 V 1.358 V (volts bench at fast, same
point). No bias puts both under 1.32 V while the gate swings 0.7 V, so the biases stay at 0.65
and 0.75 V and the row is listed. Less swing at the gate means smaller coupling caps and less
tuning range, or less current at code 7 of the fast corner, which the slow corner needs.

Trim rejects the die at the passive crossings
---------------------------------------------

The trimmed bench at the two passive crossings (``make trimmed-crossings``, extracted core of the
``.ci/run`` of commit a8d61dc) rejects the die at both. Where slow transistors meet fast passives
the band codes sit high but the amplitude low, so the trim reaches current code 7 without its
threshold, and band 5 reads 59.44 to 64.54 GHz at 25 C, short of the 64.8 GHz that the drift
allowance asks for. Where fast transistors meet slow passives the codes sit low, and band 0 reads
only 56.54 to 63.32 GHz. The bank's centres span 2.4 GHz at typical while the passives move a code
by about as much as the process does, which is the cause behind trim_high at slow too. At the
first crossing the reading at 85 C, 1.71 V and vtune 0.3 V also fails in its transient under KLU
and Sparse 1.3 alike (timestep too small at 0.15 ps in the tail's boost copy), so that run ends
without its rows, and the LO swing there read 0.446 V at 85 C and 1.71 V, under the 0.5 V of the
specification. None of this is fixed yet.

CI run of the redrawn core failed
---------------------------------

The ``.ci/run`` of commit a8d61dc passed the core (SIGNOFF PASS) and failed the macro, for two
causes that no bench run before it had met:

- The osc deck's operating point at fast failed under KLU with rshunt at 1 Gohm (gmin and source
  stepping both failed), so main_corners and common_mode have no value there. Hand-run copies of
  that deck find the point with rshunt at 100 Mohm or under Sparse 1.3.
- The trimmed bench stopped at slow and in mismatch sample 1 at tt, at the reading at 85 C,
  1.71 V and vtune 0.3 V. Its transient fails at about 0.2 ps with "timestep too small" in the
  tail's xq0 and xqboost, under KLU and under Sparse 1.3 alike, with rshunt at 1 Tohm, 1 Gohm or
  100 Mohm, and with the trapezoidal method. A copy with reltol at 1e-3 instead of 1e-4 runs. The
  same point stopped the trimmed bench at the crossing of slow transistors and fast passives.
  At that operating point the tail's main branch is saturated: the tail node sits at 0.275 V
  and xq0's emitter resistor at 0.168 V, so xq0 has 0.107 V across it (slow, 85 C, 1.71 V,
  current code 7 with the boost at vtune 0.3 V). The pair's emitters sit at 0.497 V, and the
  LEE chokes, whose lumped model carries the 15.6 ohm of a Q of 10 at DC too, drop about 0.2 V
  at the tail that was scaled by 1.7. The plan's headroom budget for the tail device (0.3 V
  across at slow, 0 C, 1.71 V) is missed, which is the cause to mend, not the solver.

The run took 299.8 minutes of user CPU against the 200 of the plan. The two failures are mended
in the next two notes (KLU's pivot threshold, the tail's headroom), and the ``.ci/run`` of commit
c7e9ba5 ended SIGNOFF OPEN for the macro in 229.9 minutes of user CPU (doc/run_time.rst).

KLU operating point with the enable low
---------------------------------------

The osc deck at fast lost its operating point under KLU with 1 Gohm shunts (.ci/run of commit
a8d61dc), and the log showed NaN in every node and branch after gmin stepping. The deck starts with
the enable low, so the tail, the pair's emitters and the varactor filter nodes float on little more
than the shunts. Hand-run copies of the operating point (osc deck at fast, and band readings with
the route tree's couplings thinned, which changes KLU's pivot order) failed or passed with no
pattern across rshunt, gmin and the couplings. A relative pivot threshold of 1e-2 instead of
ngspice's 1e-3 found every one of those points, and the same ones as Sparse 1.3 to within 0.1 mV
(tail node 1.2144 V at fast). With it the osc deck at fast reads 63.84 GHz and 1.215 V (design run
of the tail change below, reltol 1e-4, extracted core), and a trimmed reading at tt reads the same
frequency and amplitude as without it, in the same CPU time. Every transient now carries
``pivrel=1e-2`` beside the shunts.

It is not the whole cure. The trimmed bench at slow then lost the point at 85 C, 1.89 V and vtune
0.6 V, and of eight settings tried on that deck's operating point four found it (gmin 1e-15, pivrel
3e-2, rshunt 10 Gohm, no shunts) and four did not (pivrel 1e-1, pivtol 1e-13, no gmin stepping, and
the setting of the benches). A command bench's reading that fails now runs again with gmin 1e-15 and
then with pivrel 3e-2, each of which costs seconds where the point is lost, before Sparse 1.3. The
deck benches (osc, startup, core) have no second run, and each of their decks found its point at
every corner with this netlist (design runs at tt, slow and fast).

Tail saturated at slow, 85 C, 1.71 V
------------------------------------

The reading that stopped the trimmed bench (slow, 85 C, 1.71 V, current code 7, vtune 0.3 V) found
vb at 1.394 V with the macro's supply at 1.703 V, the pair's emitters at 0.497 V, the tail node at
0.275 V and xq0's emitter at 0.168 V (operating point of that deck). vb sat 0.31 V under vcc instead
of the 0.22 V it was set for, because the replica's drop is a fixed current in rppd, and each LEE
choke dropped 0.22 V. We took three steps, each measured at that point (hand-run copies of that
deck, reltol 1e-4):

- vb's replica drop cut from 0.22 to 0.15 V (xrab and xrpb 11.4 um): tail node +78 mV, and the
  reading runs (tank 0.836 V, 58.54 GHz).
- The tail's switches twice as wide (43 mV on instead of 85 mV), with the enable driver doubled: the
  switch no longer eats into the reference's ratio at 85 C, the tail gives 1.7 mA more, and the tank
  reads 0.891 V.
- LEE cut from 400 to 300 pH, which keeps the emitter network capacitive above 27 GHz: 0.107 V
  across xq0 became 0.251 V, and the tank reads 0.911 V at 58.80 GHz.

The core bench at tt then reads 63.60 GHz and 0.983 V at band 4, and 0.714 V at band 7 and vtune 0,
against 0.638 V worst before (0.647 V at slow, 0.651 V at fast). Start-up at slow takes 1.54 ns. The
cost is at fast, 1.89 V and current code 7, where more swing reaches the varactor gates (volts_lv
1.377 V against 1.346 V) and the pair's Vbc reaches 0.482 V (volts bench at fast, reltol 1e-4;
1.369 V and 0.493 V in the ``.ci/run`` of commit c7e9ba5). The tail still misses the plan's 0.3 V
at this point, and the slow corner still reads 0.876 V at 85 C, 1.71 V and vtune 0 (listed).

Routes cell over the kit's DRC
------------------------------

The first DRC run of the routes cell (kit's decks on nincol_core_routed, by hand) found 26 TopVia1
cuts with less than 0.42 um of TopMetal1 around them, at the collector taps, and 744 cuts of Via1 to
Via4 in arrays of four by four or more at the 0.22 um space of a small array (V1.b1 to V4.b1 ask
0.29 um). The via helper now spaces large arrays at 0.29 um and fits the TopVia1 cuts inside
TopMetal1 less 0.42 um, which leaves the collector taps with fewer cuts. Growing TopMetal1 instead
made notches against the decoupling cap's plate. ``make routes-drc`` now finds no item in any of the
three decks, the core cell is unchanged and the route tree is byte-identical, because vias are not
carried.

Phase-noise estimate against the step tolerance
-----------------------------------------------

With every deck of the pn bench at reltol 3e-4 instead of 1e-4 the estimate at tt moved from
-91.22 to -92.90 dBc/Hz at vtune 0.6 V, while the trimmed readings moved by 0.14% in frequency.
A run with the decks after the trim at 3e-5 (``make pn-tolerance``, which stopped at the bench's
45 minutes after this estimate) read -91.33 dBc/Hz. The parts do not move alike:

.. list-table:: pn bench at tt, vtune 0.6 V, band 0 trimmed, current code 3 (design runs after commit 6969e47)
   :header-rows: 1

   * - reltol
     - Devices (dBc/Hz)
     - Tail line sensitivity
     - Tail line share
     - Total (dBc/Hz)
   * - 3e-4
     - -96.44
     - 3992 MHz/V
     - -8.5 dB
     - -92.90
   * - 1e-4
     - -95.73
     - 7571 MHz/V
     - -4.6 dB
     - -91.22
   * - 3e-5
     - -96.31
     -
     - -4.4 dB
     - -91.33

The line readings take frequency differences of about 100 MHz between two runs, and at 3e-4 the
step error of one run no longer cancels against the other. The injections read the devices'
term within 0.13 dB of 3e-5 at 3e-4 and within 0.58 dB at 1e-4, so their scatter is the step's
and not a trend. The pn bench therefore runs its injections at the corner's 3e-4 and its line
readings, tuning curve and ``.noise`` decks at 1e-4.

Two benches shared one trim through a store
-------------------------------------------

The trimmed and pn benches took one trim per die from a store beside their run folders, keyed by
a hash of the die and held under a file lock, so the pn bench read a trim that another bench had
made and the two runs were not independent (E6 of "Review of the routed core and the band plan").
The store, its key and its lock are removed, and each bench trims its die in its own run folder.
At fast the pn bench's own trim took 256.0 s of CPU (design run of the pn bench at fast on the
extracted core, commit ae680bb), about a third of the bench.

Every step paid for the route tree's couplings
----------------------------------------------

The route tree carried an R and an L for each of its 86 segments and 2256 couplings between
them, and KLU's factorisation then took most of each step: the reference reading took 9.4 to
9.9 s of CPU against 6.0 to 6.1 s with no couplings at all (alone, at the same time, on this
machine). Thinning the couplings by a threshold on k breaks the cancellation between a path and
its return and moves the frequency more than dropping all of them (doc/run_time.rst). The tree is
now folded: each segment keeps its R between its drawn ends, and the inductance is carried as one
inductor for each port and one for each loop-closing segment, coupled by the folded matrix
BᵀLB of the segments' L over the current paths (48 inductors, 1128 couplings, the largest k 0.85).
Its port impedances equal the segment form's to 1e-7 (tests of the route generator), and the
reference reading takes 6.0 to 6.1 s with it. Kicked readings of the two forms at the benches'
step differ by at most 644 ppm in frequency and 0.21% in amplitude (band 7 at tt), and by at most
127 ppm and 0.021% at a tight step, where the benches' step itself reads 0.1 to 0.3% low in
frequency (``make route-forms``, doc/design_runs.rst).

Injections read in separate runs
--------------------------------

The pn bench read each charge injection in its own run and compared its crossings with an
unperturbed run. The two runs took their own steps, so the step error did not cancel between
them: at fast, mid vtune, the phase shift at θ and at θ + π, which must be opposite, differed by
up to about 1 mrad in about 5 mrad (design run of ``make isfphases`` on the pn bench's run folder
at fast, current code 3). The injections are now copies of the tank in one deck, copy 0 left
unperturbed, on one time base: the 11-copy deck reads antisymmetric to 2.07%, and five phases over
half a period read the devices' term within 0.021 dB of ten over a whole one (doc/design_runs.rst).

Varactor lines counted twice
----------------------------

The pn bench read vvarlow and vvarhigh as bias lines, and the tuning path's ``.noise`` deck, which
reaches the varactor gates, holds their noise as well, so the two lines were counted twice. They
are now read in the tuning path alone. The remaining lines (tail, vb, vbank and vcas) are each
read moved one way by 20 mV against one reading with no line moved, in decks that all carry the
four test sources, where the bench read each line moved both ways before. At fast the one-sided
sensitivities read 11334 against 11567 MHz/V for the tail at mid vtune, -2243 against -2170
MHz/V for vb, 152 against 88 for vbank and 20 against 14 for vcas, and -1715 against -712 MHz/V
for the tail at the vtune of peak Kvco (design runs of the pn bench at fast, commit ae680bb
against commit 78dc36a's bench code), so the one-sided reading is mostly the larger.

KLU stopped the kicked core at fast
-----------------------------------

With the folded tree, the core bench at fast stopped at 5 fs with the time step too small in
xcore.xq2 (``.ci/run`` of commit ae680bb), under KLU with a pivot threshold of 1e-2, where the segment tree
had run. The cause was not traced past the threshold, which sets how near a pivot must come to
the largest entry of its column, and the folded couplings fill a dense block. At 1e-1 the deck runs at
tt, slow and fast, and at tt it reads 0.9827 V and 63.610 GHz at band 4 and 0.714 V and 57.370
GHz at band 7 under both thresholds, in 23.4 against 24.0 s of CPU (hand-run copies of the core
bench's decks). The deck benches (core, osc, startup) now run at 1e-1, and the command benches
keep 1e-2 with 1e-1 as their last KLU retry before Sparse 1.3.

Trim rejected dies that meet the coverage row
---------------------------------------------

The trim asked the chosen band code to read 59.2 GHz or less at one vtune end and 64.8 GHz or
more at the other at 25 C, a drift allowance of 0.8 GHz on each side: the plan's budget for the
one-sided shift, not the shift itself. The trimmed bench printed a rejection and went on
measuring the held codes, so no row failed. With a row on the trim's verdict (trim_accept, and
trim_accept_mismatch in the mismatch run), the trimmed bench on the extracted core, before the
repair (signoff sim at tt, slow, fast and the six mismatch samples), rejected the fast die, whose
band 7 read 59.198 to 64.700 GHz at 25 C, and samples 3, 4 and 5 at tt, whose band 0 read up to
64.640, 64.764 and 64.732 GHz. Held, the fast die read 59.07 to 64.59 GHz and those samples at
worst 64.47 to 64.58 GHz at their top, inside 60 to 64 GHz.

Over the nine dies of that run, the shift from the tester readings to the four conditions at the
trimmed current code was at most 0.405 GHz down (slow, 85 C, 1.71 V) and 0.226 GHz up (slow, 0 C,
1.71 V). The allowance is now 0.5 GHz, the larger shift with a margin of 0.095 GHz, three times
the spread of the downward shift over the six samples (sigma 0.032 GHz). The trim then accepts tt,
fast and every sample, and still rejects slow, whose band 0 reads only up to 62.55 GHz.
trim_low_mismatch and trim_high_mismatch hold the samples to the coverage row, as trim_low and
trim_high hold the corners. The ``.ci/run`` of commit 418c187 read the same shifts, accepted tt,
fast and the six samples, whose held codes read 58.57 to 59.07 GHz at their lowest and 64.47 to
64.81 GHz at their highest, and rejected slow.

LO cascode past the npn13G2 Vce limit when cold
-----------------------------------------------

The volts bench ran each corner at its own temperature (tt at 25 C, slow at 0 C, fast at 85 C), so
typical and fast transistors were never run cold. A project row, volts_hbt_temp, now holds the
npn13G2 Vce to 1.6 V at 1.89 V and at both 0 and 85 C at every corner. Before the repair (signoff
sim of the volts bench on the extracted core at tt, slow and fast, 0 and 85 C, 1.89 V) it read
1.632 V at tt, 0 C and 1.757 V at fast, 0 C, both on the buffer's common-base xq3 at band 0,
current code 7, vtune 1.2 V; at 85 C every corner stayed under 1.47 V.

The LO load coils hold lop and lon at vcc, so the cascode collectors swing above vcc by the LO
amplitude while their emitters sit a Vbe under vcas, 0.25 V under vcc. The pair has no tail
source: vbuf sets its Vbe through a 900 ohm reference fed a zero-TC 240 uA, so its rest current
rose from 8.4 mA at 85 C to 10.4 mA at 0 C (tt, operating point), and its gain rose with it and
with 1/VT. At fast, 0 C, band 7, vtune 1.2 V the LO read 1.43 V differential peak (a kicked
reading), against 0.53 V at slow, 85 C, 1.71 V (lo_swing). Vce at the LO's peak and the cascode's forward Vbc at its trough add up
to twice the LO amplitude per side plus a Vbe, so vcas alone cannot hold both.

Two recorded attempts, each on the volts bench at the six points above:

1. The buffer's reference from the PTAT current (five times the Widlar current, 182 to 224 uA
   from 0 to 85 C at tt), which holds the pair's rest current near 7.9 mA over temperature, and
   vcas 0.15 V under vcc: 1.5955 V at fast, 0 C, met by 4.5 mV; lo_swing 0.530 V at slow
   (trimmed bench at slow).
2. The same reference with vcas 0.10 V under vcc: 1.5552 V at fast, 0 C, 1.416 V at tt, 0 C;
   lo_swing 0.537 V at slow, amp_low at slow unchanged at 0.875 V. The cascode's forward Vbc
   at the LO's trough reaches about 0.66 V at fast, 0 C (a kicked reading at band 0, vtune 1.2 V).

The second is kept. An ideal 10 mA tail source in place of the enable switch (a scratch run, not
kept) read 1.50 V at fast, 0 C and 0.63 V of LO at slow, 85 C, but a real one needs about 0.15 V
more under the pair and would push the input pair's collector junction further forward.

The ``.ci/run`` of commit c522a51 read volts_hbt_temp at 1.555 V (fast, 0 C) and at most 1.443 V
elsewhere, where the detector's xq1 is now the highest; lo_swing 0.537 V (slow, 85 C, 1.71 V);
and the macro's power at typical, code 7, vtune 0.6 V fell from 71.2 to 68.2 mW.

The trimmed bench's 0 C conditions ran at the corner's own temperature
----------------------------------------------------------------------

Corner.header_at wrote a new .temp line only for a true value, so a temperature of 0 C left the
corner's own line in place: the trimmed bench's two 0 C conditions ran at 25 C at tt and at 85 C
at fast, and at 0 C only at slow, whose own temperature it is. The log showed it: at fast the
"0 C" readings equal the "85 C" ones (.ci/run of commit 418c187). The trim and the pushing bench
pass 25 C and 1.8 V and were not touched. header_at now replaces a line for every value given, 0
included, and a unit test holds it at 0 C.

The shifts that set the trim's drift allowance (above, "Trim rejected dies that meet the coverage
row") were read with this fault. Read at 0 C, the mismatch samples at tt shift up by as much as
0.338 GHz (sample 3, 0 C, 1.89 V) against the 0.226 GHz read before; the largest shift is still
the slow die's 0.407 GHz down at 85 C, 1.71 V, and the 0.5 GHz allowance covers both. The trim's
verdicts did not change: tt, fast and the six samples accepted, slow rejected (``.ci/run`` of
commit c522a51).

Supply power over 80 mW at vtune 0
----------------------------------

The locked power row reads the osc bench, which runs at band 4, current code 7 and vtune 0.6 V
only. The tail's low-vtune boost raises the tail current by about 27% from vtune 1.2 to 0 V, so the
macro draws the most at vtune 0, where no bench read it. The power bench now reads the supply
power at typical, 25 C, 1.8 V, band 4, current code 7, at vtune 0, 0.6 and 1.2 V, each reading from
the operating point with a kick and averaged from 0.8 to 1.6 ns; the project row power_vtune holds
the worst of the three to 80 mW at typical, the only corner the specification names for power.

Run with ``signoff sim`` at tt on a worktree of commit 7214b49, before the buffer's reference was
changed, the row failed: 81.656 mW at vtune 0 (72.597 mW at 0.6 V, 71.361 mW at 1.2 V). On commit
d130ec6 it reads 78.657 mW (69.624 and 68.386 mW) and is met: the supply power fell by 3.0 mW at
each vtune with that change, which lowered the buffer pair's rest current (above, "LO cascode past
the npn13G2 Vce limit when cold"). The boost itself was not changed, and no attempt on it was run: amp_low at slow
and amp_mismatch_low, both listed misses, are read at vtune 0 and current code 7, where the boost
sets the tail current that their amplitude comes from.

The osc bench reads the power before it has settled. In the ``.ci/run`` of commit c522a51 at tt its
window from 2.5 ns read 68.2 mW, while its last 0.25 ns read 68.57 mW and still rose; the power
bench reads 69.62 mW at vtune 0.6 V with the same circuits. The locked row is met by both figures.

The ``.ci/run`` of commit 38871de read power_vtune at 78.657 mW (tt, vtune 0) and the osc bench's
power at 68.244 mW, and every other row as in the run of commit c522a51.
