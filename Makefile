CONFIG := signoff/subring.toml
PYTHON ?= python3

.PHONY: all typical deps sizing test signoff check crossings clean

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

# block benches at the corner crossings, outside CI
# signoff sim exits 1 here because the rows bound at tt alone (freq_typ, power_typ,
# function_typ) are judged at the crossing too. They are left out of the missed list.
# A failed run, or a bench that prints no figures, stops the target.
CROSSINGS := ff_hot:vdd=1.62 ss_cold:temp=70 ff_hot:temp=0 ss_cold:vdd=1.98
TT_ROWS := freq_typ|power_typ|function_typ
crossings: deps
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; condition=$${crossing#*:}; log=build/crossings/$$corner-$$condition.log; \
	  signoff sim $(CONFIG) clock noise buffer --corner $$corner --at $$condition --samples 0 > $$log 2>&1; \
	  ! grep -E 'runs failed|failed:|no line' $$log || exit 1; \
	  test $$(grep -cE '^(clock|noise|buffer) ' $$log) = 3 || { echo "$$log: a bench printed no figures"; exit 1; }; \
	  grep -E '^(clock|noise|buffer) ' $$log; \
	  grep -E '^row ' $$log | grep -vE '^row ($(TT_ROWS)),' | grep -E ', missed' || true; \
	done

clean:
	rm -rf build
