PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
TOOLS := ngspice iverilog vvp verilator yosys signoff
CROSSING_BENCHES ?= --bench droop --bench mismatch --bench readout

.PHONY: setup tools test signoff loop readout model logic osc droop codestep mismatch ring_check ring_walk codestep_check readout_check droop_check mismatch_check \
	loop_check loop_check_steps loop_fcw wireload crossings plots clean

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

loop readout model logic droop mismatch: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff sim signoff/kayra.toml $@ --corner tt

# Oscillator and code-step benches at every corner of their rows, one run at a time
osc: setup
	mkdir -p build
	for corner in tt ss ff; do for temp in 0 105; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff sim signoff/kayra.toml osc --corner $$corner \
	  --at temp=$$temp || exit 1; done; done | tee build/osc.log

codestep: setup
	mkdir -p build
	for corner in tt ss ff; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) signoff sim signoff/kayra.toml codestep --corner $$corner \
	  || exit 1; done | tee build/codestep.log

# Ring shortcut (REF held, two settling cycles at a sixtieth of the period) against 2 ps runs; needs KAYRA_KIT_CELLS
ring_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "ring_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/ring_check.py | tee build/ring_check.log

# Osc bench's walk against its former settings, each cut undone and a settled walk, tt at 0 C
ring_walk: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "ring_walk needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/ring_check.py --part walk --corner tt --temp 0 \
	  --jobs 6 | tee build/ring_walk.log

# Code-step decks with the samplers' output side left out, against the whole samplers, at tt
codestep_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "codestep_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffers"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/codestep.py --against-whole-samplers | tee build/codestep_check.log

# Read-out bench shortcuts against its previous settings
readout_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "readout_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/readout_check.py | tee build/readout_check.log

# Loop bench shortcuts (held code lines, longer steps) against its former settings at tt
loop_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "loop_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	SIGNOFF_CORNER=tt PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/closed_loop.py check \
	  | tee build/loop_check.log

# Droop and mismatch bench shortcuts against their former settings, tt
droop_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "droop_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffers"; exit 1; }
	mkdir -p build
	SIGNOFF_CORNER=tt PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/droop.py check | tee build/droop_check.log

mismatch_check: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "mismatch_check needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	SIGNOFF_CORNER=tt PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/mismatch.py check | tee build/mismatch_check.log

# Loop bench's long runs at their trial steps, on a loop bench run at tt
loop_check_steps: setup
	@test -n "$$KAYRA_KIT_CELLS" || { echo "loop_check_steps needs KAYRA_KIT_CELLS, an ngspice copy of the kit's code-line buffer"; exit 1; }
	mkdir -p build
	SIGNOFF_CORNER=tt PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/closed_loop.py loop \
	  | tee build/loop_bench_tt.log
	for part in step settle; do \
	  SIGNOFF_CORNER=tt PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/closed_loop.py check $$part \
	  | tee build/loop_check_$$part.log; done

# Loop bench at the ends of the command-word range, tt
loop_fcw: setup
	mkdir -p build
	for fcw in 10 20; do \
	  KAYRA_LOOP_FCW=$$fcw PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) \
	  signoff sim signoff/kayra.toml loop --corner tt > build/loop_fcw$$fcw.log 2>&1; \
	  cp build/signoff/kayra.sim.loop/spec/loop/tt/command.log build/loop_fcw$$fcw.bench.log; \
	  done; grep -h "= \|FAIL\|failed" build/loop_fcw10.bench.log build/loop_fcw20.bench.log

# Every transistor row as is and with wire_c doubled, side by side
wireload: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) $(VPY) benches/compare_runs.py --at wire_c=3e-16 \
	  --out build/wireload | tee build/wireload.log

# Each block's shortest bench at the crossings of the specification's ranges
crossings: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH PYTHONPATH=$(CURDIR) sh -c '\
	  $(VPY) benches/compare_runs.py --corner ss --at temp=0 --out build/crossings/ss_cold $(CROSSING_BENCHES); \
	  $(VPY) benches/compare_runs.py --corner ff --at temp=105 --at vdd=0.665 --out build/crossings/ff_hot_low $(CROSSING_BENCHES); \
	  $(VPY) benches/compare_runs.py --corner ss --at cap_scale=0.85 --out build/crossings/ss_small_c $(CROSSING_BENCHES); \
	  $(VPY) benches/compare_runs.py --corner ff --at cap_scale=1.15 --out build/crossings/ff_large_c $(CROSSING_BENCHES)' \
	  | tee build/crossings.log

clean:
	rm -rf build
