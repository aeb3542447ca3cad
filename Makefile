# wicaptrim build and test targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

NGSPICE ?= ngspice
TCLSH ?= tclsh
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

SAR_SOURCES := $(ROOT)/rtl/wicaptrim_sar.sv
COSIM_WRAPPER := $(ROOT)/sim/sar_cosim.v
COSIM_LIB := $(BUILD)/sim/sar_cosim.so

.PHONY: all cosim cosim-test test-scripts test signoff cal cal-sweep cases crossings layout weights dnl sweep noise-budget plots clean

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

all: cosim layout

# SAR logic for d_cosim
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_WRAPPER) $(SAR_SOURCES)
	@test -n "$(VLNGGEN)" || { echo "vlnggen script not found, set VLNGGEN" >&2; exit 1; }
	rm -rf $(BUILD)/sim/sar_cosim_obj_dir $@
	mkdir -p $(BUILD)/sim
	cd $(BUILD)/sim && $(NGSPICE) $(VLNGGEN) -- --build-jobs 2 --top-module sar_cosim $(COSIM_WRAPPER) $(SAR_SOURCES)
	test -f $@

cosim-test: $(COSIM_LIB)
	mkdir -p $(BUILD)/tests
	cd $(BUILD)/tests && $(NGSPICE) -b $(ROOT)/sim/sar_cosim.spice > sar_cosim.log 2>&1
	@missing=0; while IFS= read -r line; do \
	  grep -qxF "$$line" $(BUILD)/tests/sar_cosim.log || { echo "sar_cosim: missing '$$line'"; missing=$$((missing + 1)); }; \
	done < $(ROOT)/tests/cases/sar_cosim.expected; \
	total=$$(wc -l < $(ROOT)/tests/cases/sar_cosim.expected); \
	echo "sar_cosim: $$((total - missing)) passed, $$missing failed"; test $$missing = 0

# Step measurement script
test-scripts:
	$(TCLSH) $(ROOT)/tests/steps.test
	$(TCLSH) $(ROOT)/tests/model_records.test
	$(TCLSH) $(ROOT)/tests/noise_check.test
	$(TCLSH) $(ROOT)/tests/noise_budget.test

# Channel calibrating at typical, +0.6 pF
# signoff sim exits non-zero on any missed row, so the job is judged on the run itself: it
# passes when the transient completed and the step script found DONE and a residual.
cal: $(COSIM_LIB) layout
	mkdir -p $(BUILD)
	cd $(ROOT) && { $(SIGNOFF) sim signoff/wicaptrim.toml cal --corner tt --at mismatch_pf=0.6 --samples 0 --out build/cal || true; } | tee $(BUILD)/cal.log
	@grep -q 'cycles=[0-9]' $(BUILD)/cal.log && grep -q 'residual_ff=' $(BUILD)/cal.log \
	  || { echo "cal: the channel did not calibrate (no DONE or no residual, see build/cal)" >&2; exit 1; }

# Cal at typical over the mismatch range, recorded in doc/records/cal_sweep.md
# Fails when a run stops, after writing the record.
SWEEP_PF := -1.5,-1.2,-0.9,-0.6,-0.3,0,0.3,0.6,0.9,1.2,1.5
JOBS ?= 6

cal-sweep: $(COSIM_LIB) layout
	rm -rf $(BUILD)/cal-sweep $(BUILD)/cal-sweep.log
	cd $(ROOT) && { $(SIGNOFF) sim signoff/wicaptrim.toml cal --corner tt --at mismatch_pf=$(SWEEP_PF) \
	  --samples 0 -j $(JOBS) --out build/cal-sweep || true; } 2>&1 | tee $(BUILD)/cal-sweep.log
	cp $(BUILD)/cal-sweep.log $(BUILD)/cal-sweep/sim.log
	cd $(ROOT) && $(TCLSH) scripts/records.tcl doc/records/cal_sweep.md "Cal sweep at typical" \
	  "make cal-sweep" tt=build/cal-sweep
	@runs=$$(grep -c '^| tt |' doc/records/cal_sweep.md); done_runs=$$(grep -c '^| tt | .* | complete |' doc/records/cal_sweep.md); \
	echo "cal-sweep: $$done_runs of $$runs runs complete"; test "$$runs" = 11 && test "$$done_runs" = 11

# Whole-channel cases outside CI at typical: a search rerun by START, and a 1 fF mismatch,
# recorded in doc/records/cases.md. Fails when a run stops, after writing the record.
cases: $(COSIM_LIB) layout
	rm -rf $(BUILD)/cases
	mkdir -p $(BUILD)/cases
	cd $(ROOT) && { $(SIGNOFF) sim sweeps/cases.toml retrim --corner tt --samples 0 --out build/cases/retrim || true; } \
	  > $(BUILD)/cases/retrim.log 2>&1 & \
	cd $(ROOT) && { $(SIGNOFF) sim sweeps/cases.toml cal --corner tt --at mismatch_pf=0.001 --samples 0 --out build/cases/one_ff || true; } \
	  > $(BUILD)/cases/one_ff.log 2>&1; wait
	cp $(BUILD)/cases/retrim.log $(BUILD)/cases/retrim/sim.log
	cp $(BUILD)/cases/one_ff.log $(BUILD)/cases/one_ff/sim.log
	cd $(ROOT) && $(TCLSH) scripts/records.tcl doc/records/cases.md "Whole-channel cases at typical" \
	  "make cases" retrim=build/cases/retrim one_ff=build/cases/one_ff
	@runs=$$(grep -c '^| \(retrim\|one_ff\) |' doc/records/cases.md); done_runs=$$(grep -c '^| .* | complete |' doc/records/cases.md); \
	echo "cases: $$done_runs of $$runs runs complete"; test "$$runs" = 2 && test "$$done_runs" = 2

# Each block's shortest bench at the crossings of the specification's ranges, outside CI,
# recorded in doc/records/crossings.md. Misses are recorded; a run that stops fails the target.
# CROSSINGS and CROSS_BENCHES may name a subset to rerun; the record always covers every run.
ALL_CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_lv ff_slow_passives ss_fast_passives
ALL_CROSS_BENCHES := cal span stab cmp_timing weights
CROSSINGS ?= $(ALL_CROSSINGS)
CROSS_BENCHES ?= $(ALL_CROSS_BENCHES)

crossings: $(COSIM_LIB) layout
	cd $(ROOT) && for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do echo "$$corner $$bench"; done; done \
	  | xargs -P $(JOBS) -L 1 sh -c 'rm -rf build/crossings/$$0/$$1; mkdir -p build/crossings/$$0; \
	    at=""; [ "$$1" = cal ] && at="--at mismatch_pf=0.6"; \
	    $(SIGNOFF) sim sweeps/crossings.toml $$1 --corner $$0 --samples 0 $$at -j 1 --out build/crossings/$$0/$$1 \
	      > build/crossings/$$0/$$1.log 2>&1; cp build/crossings/$$0/$$1.log build/crossings/$$0/$$1/sim.log'
	cd $(ROOT) && $(TCLSH) scripts/records.tcl doc/records/crossings.md "Crossings of the specification's ranges" \
	  "make crossings" $(foreach c,$(ALL_CROSSINGS),$(foreach b,$(ALL_CROSS_BENCHES),$(c)/$(b)=build/crossings/$(c)/$(b)))
	@runs=$$(grep -c '^| [a-z_]*/[a-z_]* |' doc/records/crossings.md); done_runs=$$(grep -c '^| .* | complete |' doc/records/crossings.md); \
	echo "crossings: $$done_runs of $$runs runs complete"; test "$$runs" = "$$done_runs"

# Records of the model outside CI, each corner's parameters from its own block benches
# dnl: the fine trim's 1024 codes, into doc/records/dnl.md and doc/records/dnl/
# sweep: 2000 mismatches and four outside the range, twice, into doc/records/sweep.md and doc/records/sweep/
# Both fail after writing the record when a corner could not be run.
MODEL_CORNERS := tt ss_cold ff_hot
OFFSET_SAMPLES ?= 30
NOISE_CHECK ?= doc/records/noise_check.txt
SWEEP_RECORD ?= doc/records/sweep.md
SWEEP_TABLES ?= doc/records/sweep
SWEEP_PLOT_SEEDS := 11_1

dnl:
	rm -rf $(BUILD)/dnl && mkdir -p $(BUILD)/dnl
	cd $(ROOT) && for corner in $(MODEL_CORNERS); do \
	  { $(SIGNOFF) sim signoff/wicaptrim.toml model_span --corner $$corner --samples 0 --out build/dnl/$$corner \
	    > build/dnl/$$corner.log 2>&1 || true; } & \
	done; wait
	cd $(ROOT) && $(TCLSH) scripts/model_records.tcl dnl doc/records/dnl.md doc/records/dnl "make dnl" \
	  $(foreach c,$(MODEL_CORNERS),$(c)=build/dnl/$(c)/spec/model_span/$(c))
	$(MAKE) -C $(ROOT) $(PLOTENV)/.installed
	cd $(ROOT) && $(PLOTENV)/bin/python scripts/plots.py $(foreach c,$(MODEL_CORNERS),--dnl $(c)=doc/records/dnl/$(c).txt)

# The noise check's record and the previous sweep record are read before the parameter runs, so a
# missing one fails early. The comparator's offset samples depend on the comparator alone, so they
# are rerun only when one of its inputs changes; signoff sim judges no offset row at ff_hot, so its
# exit status is ignored and the record script fails on any sample that gave no offset.
OFFSET_INPUTS := spice/comparator.spice spice/phases.spice benches/cmp_offset.spice layout/comparator.tcl \
  signoff/comparator.toml signoff/comparator.limits.toml

$(BUILD)/sweep/offsets.done: $(addprefix $(ROOT)/,$(OFFSET_INPUTS)) | layout
	rm -rf $(foreach c,$(MODEL_CORNERS),$(BUILD)/sweep/$(c)/offsets) $@ && mkdir -p $(BUILD)/sweep
	cd $(ROOT) && for corner in $(MODEL_CORNERS); do \
	  { $(SIGNOFF) sim signoff/comparator.toml cmp_offset --corner $$corner --samples $(OFFSET_SAMPLES) -j 1 \
	    --out build/sweep/$$corner/offsets > build/sweep/$$corner.offsets.log 2>&1 || true; } & \
	done; wait
	touch $@

sweep: $(COSIM_LIB) layout $(BUILD)/sweep/offsets.done
	cd $(ROOT) && $(TCLSH) scripts/model_records.tcl inputs $(SWEEP_RECORD) $(NOISE_CHECK)
	rm -rf $(foreach c,$(MODEL_CORNERS),$(BUILD)/sweep/$(c)/params) $(BUILD)/sweep/*.params.log
	cd $(ROOT) && for corner in $(MODEL_CORNERS); do \
	  { $(SIGNOFF) sim sweeps/model.toml model_params --corner $$corner --samples 0 --out build/sweep/$$corner/params \
	    > build/sweep/$$corner.params.log 2>&1 || true; } & \
	done; wait
	cd $(ROOT) && $(TCLSH) scripts/model_records.tcl sweep $(SWEEP_RECORD) $(SWEEP_TABLES) "make sweep" \
	  $(NOISE_CHECK) $(OFFSET_SAMPLES) \
	  $(foreach c,$(MODEL_CORNERS),$(c)=build/sweep/$(c)/params/spec/model_params/$(c)=build/sweep/$(c)/offsets)

# Noise budget of one decision at each corner, from the noise bench, into doc/records/noise_budget.md
noise-budget: layout
	rm -rf $(BUILD)/noise-budget && mkdir -p $(BUILD)/noise-budget
	cd $(ROOT) && for corner in $(MODEL_CORNERS); do \
	  { $(SIGNOFF) sim signoff/wicaptrim.toml noise --corner $$corner --samples 0 --out build/noise-budget/$$corner \
	    > build/noise-budget/$$corner.log 2>&1 || true; } & \
	done; wait
	cd $(ROOT) && $(TCLSH) scripts/noise_budget.tcl record doc/records/noise_budget.md "make noise-budget" \
	  $(foreach c,$(MODEL_CORNERS),$(c)=build/noise-budget/$(c)/spec/noise/$(c))

# Decision noise checked on transistors at typical, outside CI, into doc/records/noise_check.md and
# doc/records/noise_check.txt. ESTIMATE_AF=X takes the estimate by hand in place of scripts/noise_budget.tcl.
# The record is written first, then the target fails when the check missed or a run failed.
.PHONY: noise-check
ESTIMATE_AF ?=
NOISE_CHECK_COMMAND := make noise-check$(if $(ESTIMATE_AF), ESTIMATE_AF=$(ESTIMATE_AF))

noise-check: layout
	rm -rf $(BUILD)/noise-check $(BUILD)/noise-check.log
	cd $(ROOT) && { NOISE_CHECK_ESTIMATE_AF=$(ESTIMATE_AF) $(SIGNOFF) sim sweeps/noise_check.toml noise_check \
	  --corner tt --samples 0 --out build/noise-check || true; } 2>&1 | tee $(BUILD)/noise-check.log
	mkdir -p $(BUILD)/noise-check && cp $(BUILD)/noise-check.log $(BUILD)/noise-check/sim.log
	cd $(ROOT) && $(TCLSH) scripts/noise_check.tcl record build/noise-check doc/records/noise_check.md \
	  doc/records/noise_check.txt "$(NOISE_CHECK_COMMAND)"

# Datasheet plots, drawn with matplotlib from the project's own virtual environment
# The calibration waveform is the one that make cal leaves in build/cal.
PYTHON3 ?= python3
PLOTENV := $(BUILD)/plotenv
CAL_WAVE := $(BUILD)/cal/spec/cal/tt_mismatch_pf_0.6/cal.txt

$(PLOTENV)/.installed: $(ROOT)/scripts/plot_requirements.txt
	rm -rf $(PLOTENV)
	$(PYTHON3) -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install -r $<
	touch $@

$(CAL_WAVE):
	$(MAKE) -C $(ROOT) cal

plots: $(PLOTENV)/.installed $(BUILD)/layout/comparator.gds $(CAL_WAVE)
	cd $(ROOT) && $(PLOTENV)/bin/python scripts/plots.py --cal $(CAL_WAVE) \
	  $(foreach c,$(MODEL_CORNERS),--dnl $(c)=doc/records/dnl/$(c).txt) \
	  $(foreach c,$(MODEL_CORNERS),--sweep $(c)=doc/records/sweep/$(c)_seeds_$(SWEEP_PLOT_SEEDS).txt)
	cd $(ROOT) && $(PYTHON_EXE) layout/comparator_png.py

# Comparator layout from the kit's devices and cells, into build/layout
# Magic exits 0 even when the script stops, so the target checks for the GDS.
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/comparator.gds

$(BUILD)/layout/comparator.gds: $(ROOT)/layout/comparator.tcl
	mkdir -p $(BUILD)/layout && rm -f $@
	cd $(ROOT) && LAYOUT_DIR=$(BUILD)/layout $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	  < /dev/null > $(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout.log; echo "layout: no GDS written" >&2; exit 1; }

# Everything CI runs: the tests, then sign-off on every configuration
test: test-scripts cosim-test signoff

# The configurations run side by side, each log printed when all are done. The comparator's short
# samples get two cores, so they trickle through while the channel's long runs take the rest and
# still fill the cores that the channel's last runs leave idle.
CORES ?= $(shell nproc)

signoff: $(COSIM_LIB) layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	mkdir -p $(BUILD)/logs
	cd $(ROOT) && status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in comparator) jobs=2 ;; *) jobs=$(CORES) ;; esac; \
	  ( $(SIGNOFF) run -j $$jobs $${config#$(ROOT)/} > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	  code=$$(cat $(BUILD)/logs/$$name.status 2>/dev/null || echo 1); [ "$$code" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)/sim
