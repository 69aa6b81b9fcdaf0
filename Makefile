CONFIG := signoff/subring.toml
PYTHON ?= python3

.PHONY: all typical deps sizing test signoff check clean

all: typical

# whole circuit at tt: frequency, power and divide ratio
typical: deps
	signoff sim $(CONFIG) clock --corner tt --samples 0

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

sizing: deps
	$(MAKE) -C sizing

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: sizing
	signoff run $(CONFIG)

check: deps sizing test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
