PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
TOOLS := ngspice iverilog vvp verilator yosys signoff

.PHONY: setup tools test signoff loop readout model logic ring_check readout_check plots clean

setup: tools $(VENV)/.done

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || { echo "missing ASAP7 kit under PDK_ROOT"; exit 1; }

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Tests of the measurements, the read-out rule and the RTL
test: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) -m pytest -q tests

# Sign-off of every configuration, the main job
signoff: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff run signoff/kayra.toml

loop readout model logic: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff sim signoff/kayra.toml $@ --corner tt

# Ring shortcut (few cycles at a sixtieth of the period) against 2 ps runs; needs KAYRA_KIT_CELLS
ring_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "ring_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/ring_check.py | tee build/ring_check.log

# Read-out bench shortcuts against its previous settings
readout_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "readout_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/readout_check.py | tee build/readout_check.log

clean:
	rm -rf build
