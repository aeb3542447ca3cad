# wicaptrim build and test targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

NGSPICE ?= ngspice
TCLSH ?= tclsh
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

SAR_SOURCES := $(ROOT)/rtl/wicaptrim_sar.sv
COSIM_WRAPPER := $(ROOT)/sim/sar_cosim.v
COSIM_LIB := $(BUILD)/sim/sar_cosim.so

.PHONY: all cosim cosim-test test-scripts clean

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
	cd $(ROOT) && $(NGSPICE) -b sim/sar_cosim.spice

# Step measurement script
test-scripts:
	$(TCLSH) $(ROOT)/tests/steps.test

clean:
	rm -rf $(BUILD)/sim
