PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise power mode startup stability stability_out impedance function
LAYOUTS := annola_core annola_mirror annola_buffer
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typical layout extracted test qs-sweep vdd-sweep crossings single-tone noise-summary operating-point mismatch-sensitivity clean

all: typical

typical:
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
		signoff sim signoff/annola.toml $$bench --corner tt --samples 0 > build/typical/$$bench.log 2>&1 \
			|| { cat build/typical/$$bench.log; exit 1; }; \
	done
	@grep -h "^[a-z]* tt:" build/typical/*.log | tr ',' '\n' | sed 's/^ *//'
	@grep -h "^row " build/typical/*.log

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs in build/layout, so each script writes its GDS there by cell name.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "no GDS from layout/$*.tcl"; exit 1; }

# the drawn blocks' extractions, for the make targets below that run outside signoff
extracted: layout
	@for cell in $(LAYOUTS); do signoff extract signoff/annola.toml $$cell || exit 1; done

test: layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/$$name.signoff.log 2>&1; \
		cat build/$$name.signoff.log; \
		tail -n 1 build/$$name.signoff.log | grep -Eq "^SIGNOFF (PASS|OPEN)" || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

qs-sweep:
	$(PYTHON) scripts/qs_sweep.py

vdd-sweep:
	$(PYTHON) scripts/vdd_sweep.py

crossings: extracted
	$(PYTHON) scripts/crossings.py

single-tone: extracted
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/single_tone.py

noise-summary:
	$(PYTHON) scripts/noise_summary.py

mismatch-sensitivity:
	$(PYTHON) scripts/mismatch_sensitivity.py

operating-point:
	$(PYTHON) scripts/operating_point.py

clean:
	rm -rf build
