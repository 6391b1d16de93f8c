# rovmep build and test

VENV := build/venv/bin
PYTHON := $(VENV)/python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/rovmep_sync.sv rtl/rovmep_window.sv rtl/rovmep_cycle_counter.sv \
       rtl/rovmep_search.sv rtl/rovmep_test.sv rtl/rovmep_ctrl.sv rtl/rovmep_cosim.sv
VVP := build/rtl/rovmep_cosim.vvp
SYSTEM := build/rtl/rovmep_system_cosim.vvp

.PHONY: all deps rtl lint sim test unit signoff clean

all: rtl

# Icarus image for d_cosim
rtl: $(VVP) $(SYSTEM)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rovmep_cosim $(RTL)

$(SYSTEM): $(RTL) benches/tester.sv benches/system_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rovmep_system_cosim $^

lint: $(RTL)
	verilator --lint-only -Wall --top-module rovmep_cosim $(RTL)

deps:
	scripts/install-deps

# Whole circuit at typical, with plots of VOUT, code and count
sim: deps rtl
	PATH=$(CURDIR)/$(VENV):$$PATH $(PYTHON) -m rovmep.simulate --out build/sim

# Everything that CI runs
test: deps rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; SIGNOFF OPEN lists what is pending
signoff: rtl
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH=$(CURDIR)/$(VENV):$$PATH signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== CPU time of each bench at each corner"
	@$(PYTHON) -m rovmep.cputable build/signoff/rovmep

clean:
	rm -rf build
