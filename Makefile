# lazmdac build, benches and checks

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazmdac.toml
CORE    := signoff/core.toml
BENCHES := stage feedthrough_10b feedthrough_8b bias_open search

# the stage bench, not the logic library, is the default goal
.DEFAULT_GOAL := all

include mk/rtl.mk
include mk/layout.mk

.PHONY: all build stimulus stimulus-check stage test unit signoff pending clean logic-figures

all: stage

build: rtl stimulus-check layout

# STIMULUS
stimulus:
	for bench in $(BENCHES); do $(PYTHON) -m measure.stimulus $$bench > bench/$${bench}_stimulus.inc || exit 1; done

stimulus-check:
	@mkdir -p build/stimulus
	for bench in $(BENCHES); do \
	  $(PYTHON) -m measure.stimulus $$bench > build/stimulus/$${bench}_stimulus.inc || exit 1; \
	  cmp -s build/stimulus/$${bench}_stimulus.inc bench/$${bench}_stimulus.inc || \
	    { echo "bench/$${bench}_stimulus.inc differs from its generator; run make stimulus"; exit 1; }; \
	done

# THE STAGE AT THE TYPICAL CORNER
stage: build
	$(SIGNOFF) sim $(CONFIG) stage --corner tt --samples 0

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

# the run times are printed whatever the verdict, and the verdict is kept
signoff: build
	$(SIGNOFF) run $(CORE)
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	  echo "Bench run times:"; $(PYTHON) -m measure.bench_times build/signoff/core; \
	  $(PYTHON) -m measure.bench_times build/signoff/lazmdac; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

test: build rtl-test unit signoff pending

clean:
	rm -rf build

# REVIEW RUNS
# Block benches that carry their own corner; each result is recorded in the datasheet.
REVIEW_DIR := build/review
SPICEINIT  := $(REVIEW_DIR)/.spiceinit

$(SPICEINIT):
	@mkdir -p $(REVIEW_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@
	echo "set num_threads=1" >> $@

.PHONY: feedthrough-dummies settling-codes switch-ron comparator-decision sense-threshold sense-preamp sense-offset ota-gain ota-gain-cm bias-code subdac-wait booster-pm cm-code-step

define block_bench
	sed 's|\.\./spice/|$(CURDIR)/spice/|g' bench/$(1).sp > $(REVIEW_DIR)/$(1).sp
	cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b $(1).sp > $(1).log 2>&1; status=$$?; \
	  grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' $(1).log; test $$status -eq 0 && ! grep -q -E '^(Error|ERROR)' $(1).log
endef

switch-ron: $(SPICEINIT)
	$(call corner_bench,switch_ron,ss,wcs,1.08,0)

comparator-decision: $(SPICEINIT)
	$(call block_bench,comparator_decision)

sense-threshold: $(SPICEINIT)
	$(call block_bench,sense_threshold)

sense-preamp: $(SPICEINIT)
	$(call block_bench,sense_preamp)

# A deck written for tt, run at a slow corner: process, capacitor corner, supply and temperature
define corner_bench
	sed -e 's|\.\./spice/|$(CURDIR)/spice/|g' -e 's/mos_tt/mos_$(2)/' -e 's/cap_typ/cap_$(3)/' \
	  -e 's/^\.param vdd=1.2/.param vdd=$(4)\n.temp $(5)/' bench/$(1).sp > $(REVIEW_DIR)/$(1)_$(2)_$(5).sp
	cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b $(1)_$(2)_$(5).sp > $(1)_$(2)_$(5).log 2>&1; status=$$?; \
	  grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' $(1)_$(2)_$(5).log | sed 's/^/$(2) $(5) C: /'; \
	  test $$status -eq 0 && ! grep -q -E '^(Error|ERROR)' $(1)_$(2)_$(5).log
endef

ota-gain: $(SPICEINIT)
	$(call corner_bench,ota_gain,ss,wcs,1.08,0)
	$(call corner_bench,ota_gain,ss,wcs,1.08,85)

# A0 at both code ends with the output common mode at either edge of its 25 mV budget around vcm,
# which the stage bench holds in phi2 (tested_cm_error_*_mv), at every corner
OTA_CORNERS := tt,typ,1.2,27 ss,wcs,1.08,85 ss,wcs,1.08,0 ff,bcs,1.32,0

ota-gain-cm: $(SPICEINIT)
	@for corner in $(OTA_CORNERS); do set -- $$(echo $$corner | tr , ' '); \
	  for code in 0 1; do for vocm in 0.575 0.625; do \
	    name=ota_gain_$$1_$$4_code$$code\_$$vocm; \
	    sed -e 's|\.\./spice/|$(CURDIR)/spice/|g' -e "s/mos_tt/mos_$$1/" -e "s/cap_typ/cap_$$2/" \
	      -e "s/^\.param vdd=1.2/.param vdd=$$3\n.temp $$4/" -e "s/^\.param code_top=1 vocm=0.6/.param code_top=$$code vocm=$$vocm/" \
	      bench/ota_gain.sp > $(REVIEW_DIR)/$$name.sp; \
	    (cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1) || exit 1; \
	    grep -q -E '^(Error|ERROR)' $(REVIEW_DIR)/$$name.log && exit 1; \
	    echo "$$1 $$4 C code $$((code * 15)) vocm $$vocm: $$(grep -E '^(a0_|vds_margin_)[a-z_]* *= ' $(REVIEW_DIR)/$$name.log | tr '\n' ' ')"; \
	  done; done; done

bias-code: $(SPICEINIT)
	$(call block_bench,bias_code)

# Output common mode at mid-phi2 through the code steps 15 to 0 and 0 to 15 after the wake, in the
# short stage deck. Prints the worst error from vcm of the 4 settling and the 4 tested periods of each code.
CM_STEP_CODES   := 15,0,15
CM_STEP_WAKE    := 16
CM_STEP_CORNERS := tt ss_hot ff_cold

cm-code-step:
	@for corner in $(CM_STEP_CORNERS); do \
	  dir=build/cycle/cm_step_$$corner; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; echo "set num_threads=1" >> $$dir/.spiceinit; \
	  $(PYTHON) -m measure.cycle --corner $$corner --codes $(CM_STEP_CODES) --wake $(CM_STEP_WAKE) --inputs "" > $$dir/cycle.sp || exit 1; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b cycle.sp > cycle.log 2>&1) || exit 1; \
	  $(PYTHON) -m measure.cycle_post $$dir/cycle.sp > $$dir/table.txt || exit 1; \
	  awk -v corner=$$corner -v wake=$(CM_STEP_WAKE) -v codes=$(CM_STEP_CODES) ' \
	    BEGIN { count = split(codes, code, ",") } \
	    $$1 ~ /^[0-9]+$$/ { n = $$1 - wake; if (n < 0 || n >= 8 * count) next; \
	      group = int(n / 8) + 1; kind = (n % 8 < 4) ? "settle" : "tested"; \
	      error = 1000 * ($$4 - 0.6); if (error < 0) error = -error; \
	      if (error > worst[group, kind]) worst[group, kind] = error } \
	    END { for (group = 1; group <= count; group++) \
	      printf "%s code %s: cm_settle_err_mv = %.1f cm_tested_err_mv = %.1f\n", corner, code[group], \
	        worst[group, "settle"], worst[group, "tested"] }' $$dir/table.txt; \
	done

# The sense offset over 30 mismatch seeds, one run each
sense-offset: $(SPICEINIT)
	for seed in $$(seq 1 30); do \
	  sed -e 's|\.\./spice/|$(CURDIR)/spice/|g' -e "s/seed=1/seed=$$seed/" bench/sense_offset.sp > $(REVIEW_DIR)/sense_offset_$$seed.sp; \
	  (cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b sense_offset_$$seed.sp > sense_offset_$$seed.log 2>&1) || exit 1; \
	  grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' $(REVIEW_DIR)/sense_offset_$$seed.log | sed "s/^/seed $$seed: /"; \
	done

# The sub-DAC wait at tt and ss_cold. Each corner takes its threshold from the comparator bench at that
# corner, and the lo comparator's threshold is its negative.
define subdac_wait
	sed -e 's|\.\./spice/|$(CURDIR)/spice/|g' -e 's/mos_tt/mos_$(2)/' -e 's/cap_typ/cap_$(3)/' \
	  -e 's/^\.param vdd=1.2/.param vdd=$(4)/' -e 's/^\.temp 27/.temp $(5)/' bench/comparator_decision.sp > $(REVIEW_DIR)/comparator_decision_$(1).sp
	cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b comparator_decision_$(1).sp > comparator_decision_$(1).log 2>&1
	grep -E '^(threshold_mv|decision_ns) *=' $(REVIEW_DIR)/comparator_decision_$(1).log | sed 's/^/$(1) comparator: /'
	threshold=$$(sed -n 's/^threshold_mv *= *//p' $(REVIEW_DIR)/comparator_decision_$(1).log); test -n "$$threshold" && \
	sed -e 's|\.\./spice/|$(CURDIR)/spice/|g' -e 's|\.\./bench/|$(CURDIR)/bench/|g' -e 's/mos_tt/mos_$(2)/' -e 's/cap_typ/cap_$(3)/' \
	  -e 's/^\.param vdd=1.2/.param vdd=$(4)/' -e 's/^\.temp 27/.temp $(5)/' -e "s|^\.param threshold=.*|.param threshold={$$threshold/1000}|" \
	  bench/subdac_wait.sp > $(REVIEW_DIR)/subdac_wait_$(1).sp
	cd $(REVIEW_DIR) && PDK=ihp-sg13g2 ngspice -b subdac_wait_$(1).sp > subdac_wait_$(1).log 2>&1; status=$$?; \
	  grep -E '^([a-z_0-9]+_(input_mv|switches|decision|wait_ns|error_mv)|offset_mv|failures|residue_error_max_pct) *= *[-0-9.e+]+' \
	    subdac_wait_$(1).log | sed 's/^/$(1): /'; \
	  test $$status -eq 0 && ! grep -q -E '^(Error|ERROR)' subdac_wait_$(1).log
endef

subdac-wait: $(SPICEINIT)
	$(call subdac_wait,tt,tt,typ,1.2,27)
	$(call subdac_wait,ss_cold,ss,wcs,1.08,0)

# The four booster loops through the command bench that sign-off runs, with a header and netlist of our own
BOOSTER_CORNERS := tt,tt,typ,1.2,27 ss_hot,ss,wcs,1.08,85 ss_cold,ss,wcs,1.08,0 ff_cold,ff,bcs,1.32,0

booster-pm: $(SPICEINIT)
	@for corner in $(BOOSTER_CORNERS); do set -- $$(echo $$corner | tr , ' '); \
	  dir=$(CURDIR)/$(REVIEW_DIR)/booster_$$1; mkdir -p $$dir; cp $(SPICEINIT) $$dir/; \
	  printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerCAP.lib cap_%s\n.param vdd=%s\n.temp %s\n' $$2 $$3 $$4 $$5 > $$dir/header.sp; \
	  printf '.include $(CURDIR)/spice/core.sp\n.include $(CURDIR)/spice/bias.sp\n' > $$dir/netlist.sp; \
	  SIGNOFF_DIR=$$dir SIGNOFF_HEADER=$$dir/header.sp SIGNOFF_NETLIST=$$dir/netlist.sp SIGNOFF_VDD=$$4 SIGNOFF_CORNER=$$1 \
	    PDK=ihp-sg13g2 $(PYTHON) -m measure.booster_bench > $$dir/figures.txt || { cat $$dir/figures.txt; exit 1; }; \
	  sed "s/^/$$1: /" $$dir/figures.txt; \
	done

# LOGIC FIGURES FOR SIGN-OFF
# The reset test must reach its closing line, or the figure is not printed and the bench fails.
logic-figures:
	@mkdir -p $(RTL_DIR)
	@$(IVERILOG) -g2012 -o $(RTL_DIR)/reset_figure.vvp tests/rtl/lazmdac_reset_tb.sv $(RTL_SOURCES)
	@$(VVP) -n $(RTL_DIR)/reset_figure.vvp > $(RTL_DIR)/reset_figure.log 2>&1
	@tail -n 1 $(RTL_DIR)/reset_figure.log | grep -q '^[0-9]* passed, [0-9]* failed$$'
	@echo "reset_unknowns = $$(grep -c '^unknown output' $(RTL_DIR)/reset_figure.log)"

# Feedthrough of the 10-bit mode at tt, with the cross dummies and with them removed from a copy of the cells
FT_DUMMY_DIR := build/feedthrough_dummies

feedthrough-dummies:
	@for variant in with without; do \
	  dir=$(FT_DUMMY_DIR)/$$variant; rm -rf $$dir; mkdir -p $$dir/spice $$dir/bench; \
	  cp spice/*.sp $$dir/spice/; cp bench/feedthrough_10b.sp bench/nextstage.sp bench/feedthrough_10b_stimulus.inc $$dir/bench/; \
	  if [ $$variant = without ]; then sed -i '/^XD[RS][PN] /d' $$dir/spice/inputs.sp; fi; \
	  sed -i 's|\$$ROOT|$(CURDIR)|g' $$dir/spice/lazmdac.sp; \
	  sed -i '1a .lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.temp 27\n.option method=gear reltol=1e-3 trtol=7' $$dir/bench/feedthrough_10b.sp; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/bench/; echo "set num_threads=1" >> $$dir/bench/.spiceinit; \
	  (cd $$dir/bench && PDK=ihp-sg13g2 ngspice -b feedthrough_10b.sp > feedthrough_10b.log 2>&1 && \
	    SIGNOFF_DIR=. SIGNOFF_VDD=1.2 PYTHONPATH=$(CURDIR) $(PYTHON) -m measure.feedthrough_post feedthrough_10b > figures.txt) & \
	done; wait
	@for variant in with without; do \
	  test -s $(FT_DUMMY_DIR)/$$variant/bench/figures.txt || { echo "feedthrough-dummies: the $$variant run failed"; exit 1; }; \
	  sed "s/^/$$variant dummies: /" $(FT_DUMMY_DIR)/$$variant/bench/figures.txt; \
	done

# Residue error at mid-phi2 and at the end of phi2 around the boundary and margin codes (short stage deck)
SETTLING_CORNERS := tt ss_cold ff_cold ss_hot

settling-codes:
	@for corner in $(SETTLING_CORNERS); do \
	  mkdir -p build/settling/$$corner; \
	  $(PYTHON) -m measure.settling --corner $$corner > build/settling/$$corner/table.txt || exit 1; \
	  grep '_tail_mv' build/settling/$$corner/table.txt | sed "s/^/$$corner: /"; \
	done
