# NINCOL: benches, sign-off and design sweeps

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/nincol.toml
CORE_CONFIG := signoff/nincol_core.toml
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
DESIGN := build/design

.PHONY: run test unit layout routes strap bracket trimmed-crossings signoff extracted pending nfmin cmz margin seeds plots clean envelope films crossings detector taildc tankload mixerport trimmed-tt conditions isfphases steps

# MAIN JOB
run: layout
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

# TESTS
test: unit routes signoff extracted pending

unit:
	$(PYTHON) -m pytest -q tests

# The core's GDS is built here and never committed. The route tree is generated with it, and
# the committed copy must equal a fresh one.
layout:
	$(KLAYOUT_PYTHON) layout/nincol_core.py build/gds/nincol_core.gds build/routes/nincol_routes.spice

routes: layout
	cmp circuits/nincol_routes.spice build/routes/nincol_routes.spice || \
	  { echo "circuits/nincol_routes.spice differs from the tree of the drawn core; run make layout and copy it"; exit 1; }

signoff: layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# signoff labels the macro's rows "on the schematic" whatever the core's netlist (a 'tool:' row of
# signoff/pending), so this stands in: every run folder must hold the extracted core.
extracted:
	@found=0; for run in build/signoff/nincol/spec/*/*/cells.spice; do \
	  test -f "$$run" || continue; found=$$((found + 1)); \
	  grep -q "pre_layout=0" "$$run" || { echo "$$run: the core in this run is not the extracted one"; exit 1; }; \
	done; \
	test $$found -gt 0 || { echo "extracted: no run folder of signoff/nincol.toml in build/signoff/nincol"; exit 1; }; \
	echo "extracted: the core is the extracted one in all $$found run folders of signoff/nincol.toml"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN SWEEPS
$(DESIGN)/header.inc:
	mkdir -p $(DESIGN)
	printf '%s\n' ".lib $(KIT)/models/cornerMOSlv.lib mos_tt" ".lib $(KIT)/models/cornerRES.lib res_typ" \
	  ".lib $(KIT)/models/cornerCAP.lib cap_typ" ".lib $(KIT)/models/cornerHBT.lib hbt_typ" \
	  ".option method=gear reltol=1e-4" ".temp 25" ".param vdd=1.8 vcode=1.2" > $@
	printf '%s\n' "set num_threads=1" $(foreach osdi,$(wildcard $(KIT)/osdi/*.osdi),"osdi $(osdi)") > $(DESIGN)/.spiceinit

nfmin: $(DESIGN)/header.inc
	cp design/nfmin.sp $(DESIGN)/
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b nfmin.sp > nfmin.log
	$(PYTHON) design/nfmin.py $(DESIGN)/nfmin.log doc/figures/nfmin.png

cmz: $(DESIGN)/header.inc
	sed 's/res_typ/res_bcs/' $(DESIGN)/header.inc > $(DESIGN)/header_rmin.inc
	cp design/cm_impedance.sp $(DESIGN)/
	rm -f $(DESIGN)/cm_impedance.dat
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b cm_impedance.sp > cm_impedance.log 2>&1
	$(PYTHON) design/cm_impedance.py $(DESIGN)/cm_impedance.log

margin:
	$(PYTHON) design/margin.py

detector:
	$(PYTHON) design/detector.py $(DESIGN)/detector

taildc: $(DESIGN)/header.inc
	cp design/tail_dc.sp $(DESIGN)/
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b tail_dc.sp > tail_dc.log
	$(PYTHON) design/tail_dc.py $(DESIGN)

tankload: $(DESIGN)/header.inc
	cp design/tank_load.sp $(DESIGN)/
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b tank_load.sp > tank_load.log
	$(PYTHON) design/tank_load.py $(DESIGN)

mixerport: $(DESIGN)/header.inc
	cp design/mixer_port.sp $(DESIGN)/
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b mixer_port.sp > mixer_port.log

# RUNS OFF THE SIGNOFF CORNERS
POINT := $(PYTHON) design/point.py
CROSSINGS := slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
slow_cold_high := --process ss --passives wcs --temp 0 --vdd 1.89 --vcode 1.26
fast_hot_low := --process ff --passives bcs --temp 85 --vdd 1.71 --vcode 1.14
slow_fast_passives := --process ss --hbt wcs --passives bcs --temp 0 --vdd 1.71 --vcode 1.14
fast_slow_passives := --process ff --hbt bcs --passives wcs --temp 85 --vdd 1.89 --vcode 1.26

envelope:
	$(PYTHON) design/envelope.py $(DESIGN)/envelope

films:
	$(POINT) $(DESIGN)/films_rppd_wcs --process tt --passives typ --rppd wcs --rhigh bcs --temp 25 --vdd 1.8 --vcode 1.2 trimmed
	$(POINT) $(DESIGN)/films_rppd_bcs --process tt --passives typ --rppd bcs --rhigh wcs --temp 25 --vdd 1.8 --vcode 1.2 trimmed

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	$(POINT) $(DESIGN)/crossing_$* $($*) osc


# RUNS ON THE SIGNOFF NETLIST (extracted core)
# The trimmed bench at typical, then one of its condition readings against the header that
# signoff sim --at writes for that condition, the step-control levers on one reading and the
# injection phases of the pn bench
TRIMMED_TT := $(DESIGN)/trimmed_tt/spec/trimmed/tt
AT_RUN := $(DESIGN)/conditions_at/spec/pushing/tt_temp_85.0_vdd_1.71

trimmed-tt: layout
	$(SIGNOFF) sim $(CONFIG) trimmed --corner tt --samples 0 --out $(DESIGN)/trimmed_tt

$(TRIMMED_TT)/command.log:
	$(MAKE) trimmed-tt

conditions: $(TRIMMED_TT)/command.log
	$(SIGNOFF) sim $(CONFIG) pushing --corner tt --at temp=85 --at vdd=1.71 --out $(DESIGN)/conditions_at
	$(PYTHON) design/conditions.py $(TRIMMED_TT) $(AT_RUN) $(DESIGN)/conditions

steps: $(TRIMMED_TT)/command.log
	$(PYTHON) design/step_control.py $(TRIMMED_TT) $(DESIGN)/steps

# The trimmed bench at the two passive crossings, on the extracted core of a signoff run folder
EXTRACTED ?= $(TRIMMED_TT)/cells.spice
trimmed-crossings: trimmed-crossing-slow_fast_passives trimmed-crossing-fast_slow_passives

trimmed-crossing-%: $(TRIMMED_TT)/command.log
	$(POINT) $(DESIGN)/trimmed_crossing_$* $($*) --cells $(EXTRACTED) trimmed

isfphases: $(TRIMMED_TT)/command.log
	$(PYTHON) design/isf_phases.py $(TRIMMED_TT) $(DESIGN)/isf_phases --cur $$(sed -n 's/^current_code = //p' $<)

# RUN TIME
# The reference reading that the run-time budget counts in, on this machine: a command bench run
# folder at typical for the header and the extracted core, then the reading three times alone.
UNIT_RUN := $(DESIGN)/unit_run/spec/pushing/tt

.PHONY: reference-reading route-forms
reference-reading: layout
	$(SIGNOFF) sim $(CONFIG) pushing --corner tt --out $(DESIGN)/unit_run
	$(PYTHON) design/reference_reading.py $(UNIT_RUN) build/routes/nincol_routes_segments.spice $(DESIGN)/unit

# The folded route tree against the one with an R and L for each segment, in kicked readings at
# typical, at the benches' step and at a tight one
route-forms: layout
	$(SIGNOFF) sim $(CONFIG) pushing --corner tt --out $(DESIGN)/unit_run
	$(PYTHON) design/route_forms.py $(UNIT_RUN) build/routes/nincol_routes_segments.spice $(DESIGN)/route_forms
	$(PYTHON) design/route_forms.py --tight $(UNIT_RUN) build/routes/nincol_routes_segments.spice $(DESIGN)/route_forms_tight

# ROUTE TREE
# The core bench with the varactors' old source-drain path beside the strap, and the band
# bench with every route inductance at half and at twice its estimate. A missed row of the
# bracket runs (code_span, say) still leaves the band table that the record needs.
STRAP_RUN := $(DESIGN)/strap_core/spec/core/tt

strap: layout
	$(SIGNOFF) sim $(CORE_CONFIG) core --corner tt --out $(DESIGN)/strap_core
	$(PYTHON) design/strap.py $(STRAP_RUN) $(DESIGN)/strap_old

bracket: bracket-0.5 bracket-2

bracket-%: layout
	$(KLAYOUT_PYTHON) layout/nincol_core.py $(DESIGN)/bracket_tree_$*/nincol_core.gds $(DESIGN)/bracket_tree_$*/routes.spice $*
	-NINCOL_ROUTES=$(abspath $(DESIGN))/bracket_tree_$*/routes.spice $(SIGNOFF) sim $(CONFIG) band --corner tt --out $(DESIGN)/bracket_$*

# The kit's DRC decks on the core with its routes drawn above it. signoff checks the core cell
# alone, so this design run stands in for the routes cell; any item fails it.
ROUTES_DRC := $(DESIGN)/routes_drc
DRC_DECKS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
ROUTED := $(abspath build/gds/nincol_core_routed.gds)
DRC_CELL := -rd top_cell=nincol_core_routed -rd topcell=nincol_core_routed -rd thr=1 -rd threads=1 -rd log=/dev/null -rd no_recommended=false

.PHONY: routes-drc
routes-drc: layout
	mkdir -p $(ROUTES_DRC)
	klayout -b -r $(DRC_DECKS)/ihp-sg13g2.drc -rd input=$(ROUTED) -rd report=$(abspath $(ROUTES_DRC))/front.lyrdb $(DRC_CELL) -rd run_mode=deep -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true > $(ROUTES_DRC)/front.log
	klayout -b -r $(DRC_DECKS)/ihp-sg13g2.drc -rd input=$(ROUTED) -rd report=$(abspath $(ROUTES_DRC))/back.lyrdb $(DRC_CELL) -rd run_mode=flat -rd no_feol=true > $(ROUTES_DRC)/back.log
	klayout -b -r $(DRC_DECKS)/rule_decks/sg13g2_maximal.drc -rd input=$(ROUTED) -rd report=$(abspath $(ROUTES_DRC))/maximal.lyrdb $(DRC_CELL) -rd run_mode=flat > $(ROUTES_DRC)/maximal.log
	@for report in front back maximal; do \
	  test -s $(ROUTES_DRC)/$$report.lyrdb || { echo "routes-drc: no report $$report.lyrdb"; exit 1; }; \
	  items=$$(grep -c '<item>' $(ROUTES_DRC)/$$report.lyrdb || true); \
	  echo "routes-drc: $$report deck, $$items items"; test "$$items" = 0 || exit 1; \
	done

seeds:
	$(PYTHON) benches/seeds.py

clean:
	rm -rf build

# BIAS AND TAIL LOOPS
.PHONY: loops
loops:
	$(PYTHON) design/loops.py $(DESIGN)/loops

# PN TOLERANCE
# The pn bench at typical as it runs, and with every deck after the trim at reltol 3e-5
.PHONY: pn-tolerance
pn-tolerance: layout
	$(SIGNOFF) sim $(CONFIG) pn --corner tt --out $(DESIGN)/pn_reltol_1e-4
	NINCOL_PN_RELTOL=3e-5 $(SIGNOFF) sim $(CONFIG) pn --corner tt --out $(DESIGN)/pn_reltol_3e-5

# BIAS-LINE NOISE
# .noise of every bias line at tt, slow and fast on the schematic macro, at current code 7, or at
# the codes and vtune of the pn runs given in PN_RUNS (spec/pn/CORNER folders), in dBc/Hz
.PHONY: biasnoise
biasnoise:
	$(PYTHON) design/bias_noise.py $(DESIGN)/bias_noise $(PN_RUNS)

# BAND BANK
# Con, Coff and Q of each bank bit at 62 GHz, typical, 25 C, on the schematic core and on the
# extracted one. The extraction goes to a folder of its own and leaves build/extracted alone.
.PHONY: bank
bank: layout
	$(SIGNOFF) extract $(CORE_CONFIG) nincol_core -j 1 --out $(DESIGN)/bank/extract --to $(DESIGN)/bank/extracted
	$(PYTHON) design/bank.py $(DESIGN)/bank/schematic circuits/nincol_core.spice
	$(PYTHON) design/bank.py $(DESIGN)/bank/layout $(DESIGN)/bank/extracted/nincol_core.spice
