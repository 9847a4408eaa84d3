# NINCOL

NINCOL is a 57 to 64 GHz voltage-controlled oscillator hard macro in IHP SG13G2 for the FMCW radar
of a contactless breathing and heart-rate monitor. It runs from 1.8 V (1.71 to 1.89 V) over 0 to
85 C. The core is a differential common-collector Colpitts pair on npn13G2 with inductive emitter
degeneration, biased at the current density of minimum NFmin. It is tuned by AC-coupled sg13_lv
MOS varactors and a 3-bit cap_cmim band bank, fed by a tail mirror with a 3-bit current DAC, and
drives a mixer LO port through a CE-CB cascode buffer. A peak detector brings the tank amplitude
to a DC pin, and a Python production trim picks the band and current codes on the tester.

```
  vcc ─┬──────────────────┬───────────────────────────┬───────────────┐
       │                  │                           │               │
   bias block          LB x2 ── Rcm ── vb          LL x2           detector ── det, detref
   (from iref)            │                           │               │
       │            bp, bn (tank) ─────────────────► buffer ─► lop, lon (mixer LO port)
       │                  │
       │        core: Q1, Q2, C1, C2, varactors ◄── vtune
       │              band bank ◄── band[2:0]
       │                  │
       │   emp, emn ── LE x2 ── xp, xn ── LEE x2 ── tail
       │                                              │
       └──── itail ───────────────────────────► tail DAC ◄── cur[2:0], en
```

The coils (LB, LE, LEE, LL) are lumped models with a Q of 10 at 62 GHz and sit outside the core.
`circuits/nincol.spice` connects the five blocks and the coils.

## Results

The core is drawn (doc/layout.rst), and every row below runs on its extracted netlist with the
route tree of its drawn routes (circuits/nincol_routes.spice), with the tail, bias, buffer and
detector on their schematics. The figures come from the `.ci/run` of commit 38871de on a clean
clone, which ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro: every row that it
missed is in signoff/pending with its cause. The trimmed rows give the corner and the condition
of the trimmed bench where the worst figure occurs.

| Row | Limit | Figure (worst) | Where | Source | Status |
|---|---|---|---|---|---|
| main_typical, frequency at band 4, vtune 0.6 V | 57 to 64 GHz | 62.17 GHz | tt | extracted core | met |
| main_corners, tank amplitude at code 7 | at least 0.5 V | 0.855 V | slow | extracted core | met |
| common_mode, cm_ratio | at most 0.2 | 0.0035 | slow | extracted core | met |
| power at code 7 | at most 80 mW | 68.2 mW | tt, band 4, vtune 0.6 V | extracted core | met |
| power_vtune (project row), power at code 7, worst of vtune 0, 0.6 and 1.2 V | at most 80 mW | 78.66 mW | tt, band 4, vtune 0 | extracted core | met |
| band_low | at most 57 GHz | 56.68 GHz | tt | extracted core | met |
| band_high | at least 64 GHz | 64.85 GHz | tt | extracted core | met |
| band_gaps | at least 0 GHz | 5.11 GHz | tt | extracted core | met |
| trim_low | at most 60 GHz | 59.15 GHz | fast, 0 C, 1.71 V | extracted core | met |
| trim_high | at least 64 GHz | 62.16 GHz, die rejected | slow, 85 C | extracted core | pending |
| trim_accept (project row), the trim accepts the die | 0 (1 rejected) | 1, die rejected | slow | extracted core | pending |
| trim_accept_mismatch (project row) | 0 (1 rejected) | 0, every sample accepted | tt, samples 1 to 6 | extracted core | met |
| trim_low_mismatch (project row) | at most 60 GHz | 58.83 GHz | tt, sample 6, 0 C, 1.71 V | extracted core | met |
| trim_high_mismatch (project row) | at least 64 GHz | 64.47 GHz | tt, sample 5, 85 C, 1.71 V | extracted core | met |
| amp_low | at least 0.9 V | 0.875 V | slow, 85 C, 1.71 V, vtune 0 | extracted core | pending |
| amp_high | at most 1.25 V | 1.119 V | tt, 0 C, 1.89 V | extracted core | met |
| amp_mismatch_low | at least 0.9 V | 0.896 V | tt, sample 3 | extracted core | pending |
| amp_mismatch_high | at most 1.25 V | 1.122 V | tt, sample 5 | extracted core | met |
| lo_swing | at least 0.5 V | 0.537 V | slow, 85 C | extracted core | met |
| startup, t90 | at most 2 ns | 1.56 ns | slow, band 4, current code 7, vtune 0.6 V | extracted core | met |
| volts_lv | at most 1.32 V | 1.371 V | fast, 1.89 V | extracted core | pending |
| volts_hbt | at most 1.6 V | 1.443 V | fast, 1.89 V | extracted core | met |
| volts_hbt_temp (project row), volts_hbt at 0 and 85 C | at most 1.6 V | 1.555 V | fast, 0 C, 1.89 V | extracted core | met |
| pn_worst, estimate | at most -82 dBc/Hz | -88.0 dBc/Hz | fast | extracted core | met |
| pn_typical, estimate (stretch) | at most -88 dBc/Hz | -90.2 dBc/Hz | tt | extracted core | met |
| pushing (stretch) | at most 1 GHz/V | 0.60 GHz/V | tt | extracted core | met |
| model_agreement | at most 1.5% | no model yet | | | pending |
| core_oscillates (core alone, nincol_core.toml) | at least 0.5 V | 0.892 V | slow | extracted core | met |
| core_band7 (core alone, band 7, vtune 0, project row) | at least 0.5 V | 0.643 V | fast | extracted core | met |
| core_area (reported) | | 11,829 um2 | | drawn core | |

The phase-noise figures are estimates from impulse sensitivity, `.noise` of the tuning path and
one FM term for each bias line (doc/notes.rst). The field's figure of merit at 1 MHz,
PN - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), comes out as follows, with f0 at vtune 0.6 V, the
core's power taken as the supply voltage times the tail current, and the macro's as what the
supply delivers (pn bench, the same run).

| Corner | PN at 1 MHz | Core power | FoM, core | Macro power | FoM, macro |
|---|---|---|---|---|---|
| tt | -90.2 dBc/Hz | 38.9 mW | -170.2 dB | 62.3 mW | -168.1 dB |
| slow | -90.3 dBc/Hz | 38.5 mW | -170.1 dB | 57.2 mW | -168.4 dB |
| fast | -88.0 dBc/Hz | 48.9 mW | -167.2 dB | 78.0 mW | -165.2 dB |

The tail line is the largest bias-line term, 5.0 dB (tt), 5.5 dB (slow) and 2.8 dB (fast) under
the total at vtune 0.6 V, and the tuning path sits 2.0 to 2.4 dB under it at the vtune of peak
Kvco (8.2 to 8.8 GHz/V). The trim accepts the die at tt and fast and in all six mismatch samples,
and their held codes cover 60 to 64 GHz at all four conditions. At slow it rejects the die,
because band 0, the code centred closest to 62 GHz, reads only up to 62.56 GHz at 25 C against
64.5 GHz, and it reaches current code 7 without its detector threshold; the benches go on
measuring the chosen codes there.

The run time is counted in units of one reference reading (`make reference-reading`), 32.8 s of CPU
on the slower machine of this kind. The `.ci/run` of commit 38871de took 22.2 minutes on 8 cores
and 8117 s of CPU, 766 units of the 10.60 s that the reference reading took right after it, against
the budget of 365, so run_time is listed in signoff/pending. The volts bench runs nine times: its
three runs for the locked rows and six for volts_hbt_temp. Each bench's CPU in that run, in seconds
and units (doc/run_time.rst):

| Bench | Runs | Longest run | Longest, units | Half of its minutes, units | Sum, units |
|---|---|---|---|---|---|
| trimmed | 9 | 520 s | 49.0 | 41.2 | 406.1 |
| pn | 3 | 642 s | 60.6 | 41.2 | 155.3 |
| volts | 9 | 199 s | 18.8 | 22.9 | 124.5 |
| band | 3 | 110 s | 10.3 | 13.7 | 25.2 |
| power | 1 | 78 s | 7.4 | 9.1 | 7.4 |
| pushing | 1 | 28 s | 2.6 | 4.6 | 2.6 |
| osc (deck) | 3 | 68 s | 6.4 | | 15.8 |
| startup (deck) | 1 | 141 s | 13.3 | | 13.3 |
| core (deck, core alone) | 3 | 31 s | 3.0 | | 7.4 |

The trimmed and pn benches are over half of their 45 minutes. Each bench makes its own readings
in its own run folder; no bench reads another's results.

![Band table at typical, extracted core](doc/figures/band.png)

The band table at typical and 25 C (band bench of the make signoff of commit d26b663, extracted
core before the route tree; drawn by `design/plot_band.py` from the bench's log, not redrawn). The
shaded part is the 57 to 64 GHz of the specification. The design runs outside CI (start-up margin,
detector transfer, crossings and the others) are recorded in doc/design_runs.rst, and most of them
were made on the schematic core before it was drawn.

## Commands

| What | Command |
|---|---|
| Main job: draws the core, then runs the oscillator at the typical corner and prints its figures | `make run` |
| Tests: Python tests, `signoff run` of signoff/nincol_core.toml and signoff/nincol.toml, then the pending list | `make test` |
| NFmin of the CE-CB cascode at 62 GHz against Jc | `make nfmin` |
| Common-mode impedance into the tied bases | `make cmz` |
| Start-up margin of the core over its tank, every corner, band code and vtune end | `make margin` |
| Each bench's reading window against a reading 3 ns later, and a common-mode kick, at each corner | `make envelope` |
| Detector transfer (det - detref against tank amplitude) at 25 C, each process corner | `make detector` |
| Tail current against code, vtune and temperature | `make taildc` |
| Tank load of buffer and detector, LO load Q | `make tankload` |
| The trimmed bench with rppd and rhigh skewed apart | `make films` |
| The osc bench at the crossings of process, temperature, supply and passives | `make crossings` |
| The trimmed bench at typical alone, on the extracted core | `make trimmed-tt` |
| One condition of the trimmed bench against `signoff sim --at` at that condition | `make conditions` |
| One reading under looser and tighter step control, and several copies at once | `make steps` |
| The pn bench's injections as ten copies over a period, against its five over half a period, and in windows | `make isfphases` |
| The reference reading that the run-time budget counts in, three times alone | `make reference-reading` |
| The folded route tree against the one with an R and L for each segment, kicked readings at typical | `make route-forms` |
| Draw the core into build/gds/nincol_core.gds (KLayout, the kit's PCells) and write its route tree | `make layout` |
| Check that the committed route tree equals the one of the drawn core | `make routes` |
| The core bench with the varactors' old source-drain path beside the strap | `make strap` |
| The band bench at typical with every route inductance at 0.5 and 2 times its estimate | `make bracket` |
| Con, Coff and Q_on of each band bit at 62 GHz, schematic and extracted | `make bank` |
| Loop gain, phase margin and settling of the bias and tail loops, each corner | `make loops` |
| Noise of each bias line at 1 MHz and the devices that make it, each corner | `make biasnoise` |
| The trimmed bench at the two passive crossings, on the extracted core | `make trimmed-crossings` |
| The kit's DRC decks on the core with its routes drawn above it | `make routes-drc` |
| The pn bench at typical as it runs, and with its decks at reltol 3e-5 | `make pn-tolerance` |
| Production trim from tester files | `python3 -m nincol.trim BANDS.csv DETECTOR.csv` |

`make test` is what CI runs (`.ci/run` installs numpy and pytest first).

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy (pytest
for the tests, matplotlib only for `make nfmin` and the band plot), KLayout with its Python
module under `$PYTHON_EXE` for `make layout`, and `signoff`, the sign-off command of this
workplace, which runs the kit's DRC deck, Magic and netgen on the drawn core. `signoff run` runs every bench at the typical, slow and fast corners
and judges each figure against the locked limits in `signoff/nincol.limits.toml` (the macro) and
`signoff/nincol_core.limits.toml` (the core alone). Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 1.71 to 1.89 V | |
| iref | input | 100 uA from a source with 100 kohm in parallel, as in every bench | bias reference |
| en | input | 0 / 1.2 V | enables the tail and the buffer |
| band[2:0] | input | 0 / 1.2 V | band code, binary |
| cur[2:0] | input | 0 / 1.2 V | tail current code, binary |
| vtune | input | 0 to 1.2 V | fine tuning |
| lop, lon | output | differential | LO to a mixer's switching quad |
| det, detref | output | DC | tank amplitude and its replica |
| bp, bn | probe | | tank nodes, for benches only |

## Trim

The tester measures at 25 C, 1.8 V and 1.2 V code level. It reads the frequency of every band code
at vtune 0 and 1.2 V with the current code held at 4, and the trim picks the band code whose span
is centred closest to 62 GHz. At that band code the tester then reads det - detref at vtune 0, 0.6
and 1.2 V for the current codes that the trim asks for, and the trim picks the lowest current code
whose lowest reading reaches the detector voltage of 1.0 V differential peak (0.2359 V, from the
macro at typical and 25 C). Both files are CSV (`band,vtune,f_ghz` and `cur,vtune,det_v`).

The tail current rises with the code, so the answer is the code that reaches the threshold while
the code below it falls short. The tester therefore reads three or four current codes in a binary
search that starts at code 4 (`nincol.trim.next_current_code` gives the next code from the readings
so far), and the detector file may leave out the codes that were not read. Every code in the file
must have all three readings. A file that leaves the answer open (code 4 reached and code 2 short
with code 3 missing, say) is unusable, and the message names the code to read next.

The drift allowance covers the shift of the chosen code from its 25 C reading at current code 4 to 0
or 85 C, either supply end and the trimmed current code. The trimmed bench measures that shift on
every die it trims (shift_down_ghz and shift_up_ghz): on the extracted core it is at most 0.407 GHz
down (slow, 85 C, 1.71 V) and 0.338 GHz up (mismatch sample 3, 0 C, 1.89 V) at tt, slow, fast and
in the six mismatch samples at tt (`.ci/run` of commit c522a51). The allowance adds a margin of
0.093 GHz to the larger; the samples' upward shift reaches 0.471 GHz at its mean plus three sigma.

| Exit status | Meaning |
|---|---|
| 0 | trimmed, band and current codes printed |
| 2 | unusable input: a missing, empty, garbled or incomplete file, a detector file that leaves the current code open, or a reading outside what the macro produces (a frequency outside 40 to 90 GHz, a detector voltage outside 0 to 1.2 V, as a tester writing Hz or mV would give) |
| 3 | no current code reaches the threshold; code 7 is printed |
| 4 | die rejected: the chosen band code does not read 59.5 GHz or less at one vtune end and 64.5 GHz or more at the other (60 to 64 GHz with 0.5 GHz of drift allowance each side), and no codes are printed |

The trimmed bench runs this same code once for each die, at 25 C, 1.8 V and nominal code level,
and then holds the codes at 0 and 85 C, each at 1.71 and 1.89 V, with the corner's own code level.
It reads vtune 0, 0.3, 0.6, 0.9 and 1.2 V at each of the four conditions and prints the worst of
each figure with the temperature and supply where it occurs. It prints rejected = 1 where the
trim rejects the die and 0 where it accepts it, which the project rows trim_accept and
trim_accept_mismatch hold to 0, and it still measures the chosen codes of a rejected die so that
the rows show their figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one block a file, the coil model, the top netlist and the generated route tree of the core |
| layout | the script that draws the core and writes its route tree, and its plot |
| benches | decks, the bench harness, the mixer LO port and the noise seeds |
| nincol | the trim, the measurements and the command benches (Python) |
| design | design sweeps run by make |
| signoff | the locked limits, the configuration and the pending list |
| tests | Python tests, their inputs (tests/cases) and the planted faults |
| doc | design notes, the review table, the run-time note and figures |
