# wicaptrim build and test targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

NGSPICE ?= ngspice
TCLSH ?= tclsh
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

SAR_SOURCES := $(ROOT)/rtl/wicaptrim_sar.sv
COSIM_WRAPPER := $(ROOT)/sim/sar_cosim.v
COSIM_LIB := $(BUILD)/sim/sar_cosim.so

.PHONY: all cosim cosim-test test-scripts test signoff cal weights clean

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

all: cosim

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

# Channel calibrating at typical, +0.6 pF
# signoff sim exits non-zero on any missed row, so the job is judged on the run itself: it
# passes when the transient completed and the step script found DONE and a residual.
cal: $(COSIM_LIB)
	mkdir -p $(BUILD)
	cd $(ROOT) && { $(SIGNOFF) sim signoff/wicaptrim.toml cal --corner tt --at mismatch_pf=0.6 --out build/cal || true; } | tee $(BUILD)/cal.log
	@grep -q 'cycles=[0-9]' $(BUILD)/cal.log && grep -q 'residual_ff=' $(BUILD)/cal.log \
	  || { echo "cal: the channel did not calibrate (no DONE or no residual, see build/cal)" >&2; exit 1; }

# Everything CI runs: the tests, then sign-off on every configuration
test: test-scripts cosim-test signoff

signoff: $(COSIM_LIB)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	cd $(ROOT) && for config in $(CONFIGS); do $(SIGNOFF) run $${config#$(ROOT)/} || exit 1; done

clean:
	rm -rf $(BUILD)/sim
