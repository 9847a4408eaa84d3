# NINCOL: benches, sign-off and design sweeps

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nincol.toml
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
DESIGN := build/design

.PHONY: run test unit signoff pending nfmin cmz margin seeds plots clean

# MAIN JOB
run:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

# TESTS
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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
	cd $(DESIGN) && SPICE_USERINIT_DIR=. ngspice -b cm_impedance.sp > cm_impedance.log
	$(PYTHON) design/cm_impedance.py $(DESIGN)/cm_impedance.log

margin:
	$(PYTHON) design/margin.py

seeds:
	$(PYTHON) benches/seeds.py

clean:
	rm -rf build
