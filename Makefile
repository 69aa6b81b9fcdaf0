CONFIG := signoff/subring.toml
PYTHON ?= python3

.PHONY: all typical deps sizing test layout layout-png signoff check crossings trim-sweep model logic flow datasheet-plots clean

all: typical

# whole circuit at tt with the drawn core: frequency, power and divide ratio
typical: deps layout
	signoff sim $(CONFIG) clock --corner tt --samples 0

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog (Icarus Verilog) is missing"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "openroad or yosys is missing"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "OpenROAD-flow-scripts not found at FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# the table runs are independent ngspice jobs
sizing: deps
	$(MAKE) -C sizing -j 6

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn macro: the core and the buffer by Magic's device generators, the top around them,
# and the macro's LEF
layout: build/layout/subring.gds

build/layout/subring.gds: layout/top.py layout/core.py layout/buf.py
	$(PYTHON) layout/top.py build/layout

# picture of the drawn macro for the docs, outside CI
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/subring.gds -rd png=doc/layout.png

# The drawn core and macro are judged beside the whole circuit, on two cores of their own.
signoff: sizing layout
	mkdir -p build
	signoff run -j 2 signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run -j 2 signoff/macro.toml > build/signoff_macro.log 2>&1 & macro=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$core; drawn_core=$$?; wait $$macro; drawn_macro=$$?; \
	cat build/signoff_core.log build/signoff_macro.log; \
	test $$whole = 0 && test $$drawn_core = 0 && test $$drawn_macro = 0

check: deps sizing test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the real-number model's frequency in MHz at CORNER, IREF (A) and VDD (V), through Icarus
# The corner's fit (signoff sim ... model) runs first where build/model holds none newer than
# the circuit, unless MODEL_PARAMS names a parameter file.
model:
	$(PYTHON) model/fit.py predict --corner "$(CORNER)" --iref "$(IREF)" --vdd "$(VDD)" --params "$(MODEL_PARAMS)"

# test-mode logic: both Icarus benches, and the stock sky130hd flow with its slack and violations
logic:
	$(PYTHON) benches/logic.py build/logic

flow:
	$(PYTHON) flow/run_flow.py build/flow

# benches at the corner crossings, outside CI, on crossings/crossings.toml
# The drawn core by default, the schematic with CROSSINGS_VIEW=schematic. A run that fails
# or prints no figures, or a missed row, fails the target. The last results are recorded
# in doc/crossings.md.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := clock noise leakage startup enable enable_glitch runt supply_step powerup
# enable_glitch runs twice a corner, once for each glitch width
CROSSINGS_SWEPT := enable_glitch
CROSSINGS_VIEW ?= extracted
CROSSINGS_JOBS ?= 3
crossings: deps $(if $(filter extracted,$(CROSSINGS_VIEW)),layout)
	$(if $(filter schematic extracted,$(CROSSINGS_VIEW)),,$(error CROSSINGS_VIEW is schematic or extracted))
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) $(if $(filter schematic,$(CROSSINGS_VIEW)),--schematic) \
	  --samples 0 -j $(CROSSINGS_JOBS) --out build/crossings/$(CROSSINGS_VIEW) > build/crossings/$(CROSSINGS_VIEW).log 2>&1; status=$$?; \
	cat build/crossings/$(CROSSINGS_VIEW).log; \
	pattern=$$(echo $(CROSSINGS_BENCHES) | tr ' ' '|'); \
	runs=$$(( ($(words $(CROSSINGS_BENCHES) $(CROSSINGS_SWEPT))) * $$(grep -c '^\[\[corner\]\]' $(CROSSINGS_CONFIG)) )); \
	measured=$$(grep -cE "^($$pattern) [a-z_]+( [a-z_]+=[^:]+)?: [a-z_]+=" build/crossings/$(CROSSINGS_VIEW).log); \
	test $$measured = $$runs || { echo "crossings: $$measured of $$runs runs printed figures"; exit 1; }; \
	exit $$status

# every trim code at the tt, ss and ff processes and the major carries under mismatch at tt, outside CI
# The drawn macro by default, the schematic with TRIM_SWEEP_VIEW=schematic. TRIM_SWEEP_CODES and
# TRIM_SWEEP_CARRIES take lists such as 0-127 or 31,60-68, and a carry is run with the code above.
# TRIM_SWEEP_JOBS ngspice runs go at once.
# Every run is kept in build/trim_sweep/trim_sweep.csv, failures too, and summarised in
# $(TRIM_SWEEP_DOC)/trim_sweep.md and .png. A failed run fails the target once the summary is written.
TRIM_SWEEP_CODES ?= 0-127
TRIM_SWEEP_CARRIES ?= 15,31,47,63,79,95,111
TRIM_SWEEP_SAMPLES ?= 30
TRIM_SWEEP_JOBS ?= 6
TRIM_SWEEP_VIEW ?= extracted
TRIM_SWEEP_DOC ?= doc
TRIM_SWEEP_CORNERS := tt,ss_cold,ff_hot
TRIM_SWEEP_RUNS := build/trim_sweep
trim-sweep: deps $(if $(filter extracted,$(TRIM_SWEEP_VIEW)),layout)
	$(if $(filter schematic extracted,$(TRIM_SWEEP_VIEW)),,$(error TRIM_SWEEP_VIEW is schematic or extracted))
	$(if $(filter 0 1,$(TRIM_SWEEP_SAMPLES)),$(error TRIM_SWEEP_SAMPLES is 2 or more))
	rm -rf $(TRIM_SWEEP_RUNS)
	mkdir -p $(TRIM_SWEEP_RUNS)
	export TRIM_SWEEP_CODES="$(TRIM_SWEEP_CODES)" TRIM_SWEEP_CARRIES="$(TRIM_SWEEP_CARRIES)" TRIM_SWEEP_JOBS="$(TRIM_SWEEP_JOBS)"; \
	signoff sim $(CONFIG) trim_sweep --corner $(TRIM_SWEEP_CORNERS) $(if $(filter schematic,$(TRIM_SWEEP_VIEW)),--schematic) \
	  --samples 0 -j 3 --out $(TRIM_SWEEP_RUNS)/process > $(TRIM_SWEEP_RUNS)/process.log 2>&1; process=$$?; \
	cat $(TRIM_SWEEP_RUNS)/process.log; \
	signoff sim $(CONFIG) trim_sweep --corner tt $(if $(filter schematic,$(TRIM_SWEEP_VIEW)),--schematic) \
	  --samples $(TRIM_SWEEP_SAMPLES) -j 3 --out $(TRIM_SWEEP_RUNS)/mismatch > $(TRIM_SWEEP_RUNS)/mismatch.log 2>&1; mismatch=$$?; \
	cat $(TRIM_SWEEP_RUNS)/mismatch.log; \
	$(PYTHON) benches/trim_sweep.py summary --process $(TRIM_SWEEP_RUNS)/process --mismatch $(TRIM_SWEEP_RUNS)/mismatch \
	  --corners $(TRIM_SWEEP_CORNERS) --carries "$(TRIM_SWEEP_CARRIES)" --samples $(TRIM_SWEEP_SAMPLES) \
	  --view "$(if $(filter schematic,$(TRIM_SWEEP_VIEW)),schematic,extracted macro)" --csv $(TRIM_SWEEP_RUNS)/trim_sweep.csv \
	  --doc $(TRIM_SWEEP_DOC)/trim_sweep.md --png $(TRIM_SWEEP_DOC)/trim_sweep.png; summary=$$?; \
	test $$process = 0 && test $$mismatch = 0 && test $$summary = 0

# datasheet curves from fresh runs, outside CI
# doc/plots.py draws them into doc/*.png from the run folders under build/datasheet.
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt ss_cold ff_hot
datasheet-plots: deps layout
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(DATASHEET_RUNS)/noise
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out $(DATASHEET_RUNS)/startup
	$(PYTHON) doc/plots.py noise doc/noise_spectrum.png $(addprefix $(DATASHEET_RUNS)/noise/spec/noise/,$(DATASHEET_CORNERS))
	$(PYTHON) doc/plots.py startup doc/startup.png $(DATASHEET_RUNS)/startup/spec/startup/tt/cold.txt
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(DATASHEET_RUNS)/model
	$(PYTHON) doc/plots.py model doc/model_curves.png $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_RUNS)/model/spec/model/$(corner)/model_points.csv)

clean:
	rm -rf build
