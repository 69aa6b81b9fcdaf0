OUT := ../build/sizing
RAW := $(OUT)/raw
CORNERS := tt ss_cold ff_hot

section_tt := tt
vdd_tt := 1.8
temp_tt := 27
section_ss_cold := ss
vdd_ss_cold := 1.62
temp_ss_cold := 0
section_ff_hot := ff
vdd_ff_hot := 1.98
temp_ff_hot := 70

# The ss section cannot evaluate pfet_01v8 at W = 1 um with L = 6 um or 8 um.
gmid_drop_ss_cold := -e '/xpsvt_l[68][ .]/d'

PYTHON ?= python3
NGSPICE := OMP_NUM_THREADS=1 ngspice -D ngbehavior=hsa -b

# ngspice exits with 0 after most failures, so its log is searched as well.
LOG_FAILURES := error|fatal|stepping failed|transient op|too small|singular|checkvalid|no such vector|could not

.PHONY: all check clean
.DELETE_ON_ERROR:
.SECONDARY: $(CORNERS:%=$(RAW)/gmid_%.sp) $(CORNERS:%=$(RAW)/stage_%.sp) $(CORNERS:%=$(RAW)/filter_%.sp)

all: $(OUT)/units.csv

# CORNER DECKS
# The decks run at tt as written. Each corner rewrites the model section,
# supply, temperature and corner name, and all four must be found.
$(RAW)/gmid_%.sp: gmid.sp | $(RAW)
	$(call corner_deck,$*,$<,$@,$(gmid_drop_$*))

$(RAW)/stage_%.sp: stage.sp | $(RAW)
	$(call corner_deck,$*,$<,$@)

$(RAW)/filter_%.sp: filter.sp | $(RAW)
	$(call corner_deck,$*,$<,$@)

define corner_deck
	sed -e 's|^\(\.lib .*sky130\.lib\.spice\) tt$$|\1 $(section_$1)|' \
	    -e 's|^\.param vdd=.*|.param vdd=$(vdd_$1)|' \
	    -e 's|^\.temp .*|.temp $(temp_$1)|' \
	    -e 's|^set corner = .*|set corner = $1|' $4 $2 > $3
	test $$(grep -cxE '\.lib .*sky130\.lib\.spice $(section_$1)|\.param vdd=$(vdd_$1)|\.temp $(temp_$1)|set corner = $1' $3) = 4
endef

# SIMULATION
# Old results are removed first, so a run that dies cannot leave stale data.
$(RAW)/gmid_%.ok: $(RAW)/gmid_%.sp
	rm -f $@ $(RAW)/gmid_$*.txt $(RAW)/units_$*.txt
	cd $(RAW) && $(NGSPICE) gmid_$*.sp > gmid_$*.log 2>&1
	! grep -iE '$(LOG_FAILURES)' $(RAW)/gmid_$*.log
	touch $@

$(RAW)/stage_%.ok: $(RAW)/stage_%.sp
	rm -f $@ $(RAW)/stage_$*_is*.txt
	cd $(RAW) && $(NGSPICE) stage_$*.sp > stage_$*.log 2>&1
	! grep -iE '$(LOG_FAILURES)' $(RAW)/stage_$*.log
	touch $@

$(RAW)/filter_%.ok: $(RAW)/filter_%.sp
	rm -f $@ $(RAW)/filter_$*.txt
	cd $(RAW) && $(NGSPICE) filter_$*.sp > filter_$*.log 2>&1
	! grep -iE '$(LOG_FAILURES)' $(RAW)/filter_$*.log
	touch $@

# TABLES
$(OUT)/units.csv: $(CORNERS:%=$(RAW)/stage_%.ok) $(CORNERS:%=$(RAW)/gmid_%.ok) $(CORNERS:%=$(RAW)/filter_%.ok) tables.py | check
	$(PYTHON) tables.py $(OUT)

check:
	$(PYTHON) tables.py check

$(RAW):
	mkdir -p $@

clean:
	rm -rf $(OUT)
