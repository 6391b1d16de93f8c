# rovmep build and test

VENV := build/venv/bin
PYTHON := $(VENV)/python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/rovmep_clock_gate.sv rtl/rovmep_sync.sv rtl/rovmep_window.sv \
       rtl/rovmep_cycle_counter.sv rtl/rovmep_energy_table.sv rtl/rovmep_search.sv \
       rtl/rovmep_test.sv rtl/rovmep_power_switch.sv rtl/rovmep_core.sv rtl/rovmep_ctrl.sv \
       rtl/rovmep_cosim.sv
VVP := build/rtl/rovmep_cosim.vvp
SYSTEM := build/rtl/rovmep_system_cosim.vvp
DRAWN := comparator level_shifter oneshot_hs
GDS := $(patsubst %,build/gds/%.gds,$(DRAWN))

.PHONY: all deps rtl layout pictures lint sim test unit signoff crossed search energy-table clean

all: rtl layout

# Icarus image for d_cosim
rtl: $(VVP) $(SYSTEM)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rovmep_cosim $(RTL)

$(SYSTEM): $(RTL) benches/tester.sv benches/system_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rovmep_system_cosim $^

# Drawn cells from the kit's PCells
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	klayout -b -r $< -rd output=$@

# Layout pictures for the datasheet, committed under doc/layout
# They need a Python with the klayout module, which the venv lacks.
pictures: $(GDS)
	$(PYTHON_EXE) layout/png.py $(DRAWN)

lint: $(RTL)
	verilator --lint-only -Wall --top-module rovmep_cosim $(RTL)

deps:
	scripts/install-deps

# Closed loop at typical through two code steps, plotted into build/sim/step.png
sim: deps layout
	PATH=$(CURDIR)/$(VENV):$$PATH $(PYTHON) -m rovmep.simulate --out build/sim

# Everything that CI runs
test: deps rtl layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; SIGNOFF OPEN lists what is pending
signoff: rtl layout
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH=$(CURDIR)/$(VENV):$$PATH signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== CPU time of each bench at each corner"
	@$(PYTHON) -m rovmep.cputable build/signoff/rovmep

# Block benches at the crossed corners, outside CI (doc/crossed_corners.md)
crossed: rtl layout
	PATH=$(CURDIR)/$(VENV):$$PATH scripts/crossed-corners

# One whole transistor search at typical, outside CI (doc/search_typical.md)
search: deps rtl layout
	PATH=$(CURDIR)/$(VENV):$$PATH $(PYTHON) -m rovmep.whole_search --out build/search

# Pulse-energy scale table of the search from epulse runs at typical, outside CI
energy-table: deps layout
	$(PYTHON) -m rovmep.energy_table

clean:
	rm -rf build
