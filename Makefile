# fujphasesizer build and checks

PYTHON ?= python3
VENV := .venv
VENV_HDL21 := .venv-hdl21
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZING := designs/cml_interpolator.toml
DIVIDER_SIZING := designs/cml_divider.toml
CONFIGS := signoff/cml_interpolator.toml signoff/cml_divider.toml

.PHONY: all venv netlist layout mixed size law phase-codes test signoff clean

all: netlist layout

# Environments
venv: $(VENV)/.ready $(VENV_HDL21)/.ready

# Install the package itself, so that its pins in pyproject.toml are the only ones
$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable ".[test]"
	touch $@

$(VENV_HDL21)/.ready:
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# Sizing of both blocks, and the law
size: $(VENV)/.ready
	$(VENV)/bin/fujphasesizer size --output $(SIZING)
	$(VENV)/bin/fujphasesizer size --block divider --output $(DIVIDER_SIZING)

law: $(VENV)/.ready
	$(VENV)/bin/fujphasesizer law

# Select sources of the phase testbench, committed with the bench
phase-codes: $(VENV)/.ready
	$(VENV)/bin/python generators/phase_codes.py --output benches/phase_codes.spi

# Netlists
netlist: build/netlist/cml_adder.spice build/netlist/cml_interpolator.spice build/netlist/cml_divider.spice build/netlist/bench_sizes.spice

build/netlist/cml_adder.spice: generators/cml_adder.py $(SIZING) src/fujphasesizer/equations.py src/fujphasesizer/generate.py $(VENV_HDL21)/.ready
	$(VENV_HDL21)/bin/python generators/cml_adder.py --sizing $(SIZING) --output $@

build/netlist/cml_interpolator.spice: generators/cml_interpolator.py generators/cml_adder.py $(SIZING) src/fujphasesizer/equations.py src/fujphasesizer/generate.py $(VENV_HDL21)/.ready
	$(VENV_HDL21)/bin/python generators/cml_interpolator.py --sizing $(SIZING) --output $@

build/netlist/cml_divider.spice: generators/cml_divider.py generators/cml_interpolator.py generators/cml_adder.py $(DIVIDER_SIZING) src/fujphasesizer/equations.py src/fujphasesizer/generate.py $(VENV_HDL21)/.ready
	$(VENV_HDL21)/bin/python generators/cml_divider.py --sizing $(DIVIDER_SIZING) --output $@

build/netlist/bench_sizes.spice: generators/bench_sizes.py $(SIZING) src/fujphasesizer/equations.py src/fujphasesizer/generate.py $(VENV)/.ready
	$(VENV)/bin/python generators/bench_sizes.py --sizing $(SIZING) --output $@

# Layouts
layout: build/gds/cml_adder.gds

build/gds/cml_adder.gds: layout/cml_adder.py layout/draw.py $(SIZING) src/fujphasesizer/equations.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd sizing=$(SIZING) -rd output=$@ -r layout/cml_adder.py

# Sign-off extraction of the adder, and the whole interpolator with it in place of the schematic adder
build/extracted/cml_adder.spice: build/gds/cml_adder.gds build/netlist/cml_adder.spice
	signoff extract signoff/cml_interpolator.toml cml_adder

mixed: build/netlist/cml_interpolator_mixed.spice

build/netlist/cml_interpolator_mixed.spice: generators/mixed_view.py build/netlist/cml_interpolator.spice build/extracted/cml_adder.spice $(VENV)/.ready
	$(VENV)/bin/python generators/mixed_view.py --schematic build/netlist/cml_interpolator.spice \
	  --extracted build/extracted/cml_adder.spice --cell cml_adder --output $@

# Tests
test: venv netlist
	$(VENV)/bin/python -m pytest -q

# Sign-off of every configuration
signoff: venv netlist layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

clean:
	rm -rf build
