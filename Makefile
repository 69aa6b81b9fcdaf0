CONFIG := signoff/subring.toml
PYTHON ?= python3

.PHONY: all typical deps sizing test layout layout-png signoff check crossings clean

all: typical

# whole circuit at tt with the drawn core: frequency, power and divide ratio
typical: deps layout
	signoff sim $(CONFIG) clock --corner tt --samples 0

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

sizing: deps
	$(MAKE) -C sizing

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn core, built by Magic's device generators
layout: build/layout/subring_core.gds

build/layout/subring_core.gds: layout/core.py
	$(PYTHON) layout/core.py build/layout

# picture of the drawn core for the docs, outside CI
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/subring_core.gds -rd png=doc/layout.png

signoff: sizing layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

check: deps sizing test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# benches at the corner crossings, outside CI, on crossings/crossings.toml
# The drawn core by default, the schematic with CROSSINGS_VIEW=schematic. A run that fails
# or prints no figures, or a missed row, fails the target. The last results are recorded
# in doc/crossings.md.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := clock noise leakage startup enable
CROSSINGS_VIEW ?= extracted
crossings: deps $(if $(filter extracted,$(CROSSINGS_VIEW)),layout)
	$(if $(filter schematic extracted,$(CROSSINGS_VIEW)),,$(error CROSSINGS_VIEW is schematic or extracted))
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) $(if $(filter schematic,$(CROSSINGS_VIEW)),--schematic) \
	  --samples 0 -j 3 --out build/crossings/$(CROSSINGS_VIEW) > build/crossings/$(CROSSINGS_VIEW).log 2>&1; status=$$?; \
	cat build/crossings/$(CROSSINGS_VIEW).log; \
	pattern=$$(echo $(CROSSINGS_BENCHES) | tr ' ' '|'); \
	runs=$$(( $(words $(CROSSINGS_BENCHES)) * $$(grep -c '^\[\[corner\]\]' $(CROSSINGS_CONFIG)) )); \
	measured=$$(grep -cE "^($$pattern) [a-z_]+: [a-z_]+=" build/crossings/$(CROSSINGS_VIEW).log); \
	test $$measured = $$runs || { echo "crossings: $$measured of $$runs runs printed figures"; exit 1; }; \
	exit $$status

clean:
	rm -rf build
