PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise power mode startup stability stability_out impedance function
LAYOUTS := annola_core annola_bias annola_mirror annola_buffer annola_wideband_core annola_wideband_mirror
MODEL_CASES := annola_wideband_0g403 annola_wideband_0g915
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typical layout extracted test model model-record two-tone two-tone-wideband datasheet-sweeps datasheet-sweeps-wideband datasheet datasheet-wideband qs-sweep feedback-sweep vdd-sweep crossings single-tone gate-resistance noise-summary operating-point mismatch-sensitivity clean

all: typical

typical: layout
	@mkdir -p build/typical
	@signoff sim signoff/annola.toml $(BENCHES) --corner tt --samples 0 --out build/typical/signoff \
		> build/typical/typical.log 2>&1 || { cat build/typical/typical.log; exit 1; }
	@grep -h "^[a-z_]* tt[: ]" build/typical/typical.log | tr ',' '\n' | sed 's/^ *//'
	@grep -h "^row " build/typical/typical.log

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs in build/layout, so each script writes its GDS there by cell name.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "no GDS from layout/$*.tcl"; exit 1; }

# the drawn blocks' extractions, each through its variant's configuration, for the make targets below that run outside signoff
extracted: layout
	@for cell in $(LAYOUTS); do \
		case $$cell in annola_wideband_*) config=signoff/annola_wideband.toml ;; *) config=signoff/annola.toml ;; esac; \
		signoff extract $$config $$cell || exit 1; \
	done

# The configurations run side by side, so that the short ones fill the cores
# that the long model benches leave idle, and each log is printed after all.
test: layout model
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		cat $$log; \
		tail -n 1 $$log | grep -Eq "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# the model's testbench on the hand-written parameters in tests/cases, the 2.4 GHz set first
model:
	@mkdir -p build/model
	iverilog -g2012 -I tests/cases -o build/model/annola_tb.vvp model/annola.sv model/annola_tb.sv
	@vvp -n build/model/annola_tb.vvp +sweep=build/model/two_tone_sweep.csv > build/model/annola_tb.log 2>&1; \
		status=$$?; cat build/model/annola_tb.log; \
		test $$status -eq 0 && tail -n 1 build/model/annola_tb.log | grep -qx "MODEL PASS"
	@for case in $(MODEL_CASES); do \
		echo "iverilog -g2012 -DPARAMETERS='\"tests/cases/$${case}_parameters.svh\"' -o build/model/$$case.vvp model/annola.sv model/annola_tb.sv"; \
		iverilog -g2012 -DPARAMETERS="\"tests/cases/$${case}_parameters.svh\"" -o build/model/$$case.vvp \
			model/annola.sv model/annola_tb.sv || exit 1; \
		vvp -n build/model/$$case.vvp +sweep=build/model/$${case}_two_tone_sweep.csv > build/model/$$case.log 2>&1; \
		status=$$?; cat build/model/$$case.log; \
		test $$status -eq 0 && tail -n 1 build/model/$$case.log | grep -qx "MODEL PASS" || exit 1; \
	done

# the model bench at every corner, with the model's two-tone record against input level
model-record: layout
	signoff sim signoff/annola.toml model --samples 0 --out build/model_record
	$(PYTHON) scripts/model_record.py build/model_record doc/model_two_tone.csv

two-tone: extracted
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/two_tone.py

# The variant's drawn cells are those with a layout key in signoff/annola_wideband.toml; each needs its
# extraction in build/extracted, and the model's figure comes from a model bench run at tt.
two-tone-wideband: extracted
	signoff sim signoff/annola_wideband.toml model --corner tt --samples 0 --out build/two_tone_wideband/model
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/two_tone_wideband.py

datasheet-sweeps: extracted
	$(PYTHON) scripts/datasheet_sweeps.py

datasheet-sweeps-wideband: extracted
	$(PYTHON) scripts/datasheet_sweeps.py --variant annola_wideband

datasheet:
	$(PYTHON) scripts/datasheet.py

datasheet-wideband:
	$(PYTHON) scripts/datasheet.py --variant annola_wideband

qs-sweep:
	$(PYTHON) scripts/qs_sweep.py

feedback-sweep:
	$(PYTHON) scripts/feedback_sweep.py

vdd-sweep:
	$(PYTHON) scripts/vdd_sweep.py

crossings: extracted
	$(PYTHON) scripts/crossings.py

gate-resistance: extracted
	$(PYTHON) scripts/gate_resistance.py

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
