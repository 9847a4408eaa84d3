# NINCOL: benches, sign-off and design sweeps

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/nincol.toml
CORE_CONFIG := signoff/nincol_core.toml
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
DESIGN := build/design

.PHONY: run test unit layout signoff pending nfmin cmz margin seeds plots clean envelope films crossings detector taildc tankload mixerport trimmed-tt conditions isfphases steps

# MAIN JOB
run:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

# TESTS
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# The core's GDS is built here and never committed
layout:
	$(KLAYOUT_PYTHON) layout/nincol_core.py build/gds/nincol_core.gds

signoff: layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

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

isfphases: $(TRIMMED_TT)/command.log
	$(PYTHON) design/isf_phases.py $(TRIMMED_TT) $(DESIGN)/isf_phases --cur $$(sed -n 's/^current_code = //p' $<)

seeds:
	$(PYTHON) benches/seeds.py

clean:
	rm -rf build
