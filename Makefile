PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
TOOLS := ngspice iverilog vvp verilator yosys signoff

.PHONY: setup tools test signoff loop readout plots clean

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

loop readout: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff sim signoff/kayra.toml $@ --corner tt

clean:
	rm -rf build
