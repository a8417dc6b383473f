# tuba-port make targets

PYTHON ?= python3
JOBS ?= 8
# signoff shares its jobs out among the planted faults, so it gets half again as many as there
# are cores, which keeps the model-row fault's twelve runs from queueing two at a time. Three
# jobs a core, so that the flow would start before the lanes end, made a CI run slower (design
# notes, CI back inside its budget)
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) * 3 / 2 )))
CORNER ?= tt_25c
DEPS := build/.deps

# One thread for numpy's BLAS, as for ngspice, because the benches share the cores and idle BLAS
# threads spin on a loaded machine
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

CORNERS := tt_25c ss_105c ss_m40c ff_m40c

.PHONY: all deps models lane lane-long train model logic flow params reach cal-search test pytest \
        signoff clocking clocking-corners crossed lane-seeds wire2x channel budget pending clean

all: test

# Install the Python packages that the benches and tests import
$(DEPS):
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check scipy matplotlib pytest
	@touch $@

deps: $(DEPS)

# rx_ctrl and the real-number model in Verilator, from source
models: $(DEPS)
	$(PYTHON) benches/model_run.py build

# Whole transistor lane with PRBS-7 at one corner, on the codes that rx_ctrl finds on the model
lane: models
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/lane_eye.png

# 1000 bits at the slow hot corner with the largest inductors, outside CI
lane-long: models
	@mkdir -p build
	$(PYTHON) benches/lane.py --corner ss_105c --param lscale=1.15 --bits 1000 \
	  --folder build/runs/lane_long | tee build/lane_long.log

# Training from reset on the model at tt_25c, with its code trace and its bathtub
train: models
	$(PYTHON) benches/model.py --corner tt_25c --plot doc/training_trace.png --bathtub doc/bathtub.png

# Model bench at one corner
model: models
	$(PYTHON) benches/model.py --corner $(CORNER)

# rx_ctrl's self-checking bench around the model, and its Icarus reset test
logic: $(DEPS)
	$(PYTHON) benches/logic.py

# rx_ctrl through the ORFS flow and its sign-off timing, with the routed block's picture
flow:
	$(PYTHON) benches/flow.py --folder build/flow --png doc/rx_ctrl_layout.png

# Regenerate the logic bench's tt_25c parameter file from the transistors
params: $(DEPS)
	$(PYTHON) benches/characterise.py --corner tt_25c --out model/params_tt_25c.txt

# Error slicer reach against the data level at one corner
reach: $(DEPS)
	$(PYTHON) benches/reach.py --corner $(CORNER)

# Calibration leak and a transistor trim search with and without data, about 20 CPU minutes
cal-search: $(DEPS)
	$(PYTHON) benches/cal_leak.py --corner tt_25c

# Tests, the clocking bench and sign-off of every configuration. With four cores or more they
# run side by side, so that the short jobs fill the cores that the last lane runs leave idle;
# with fewer, pytest and the clocking corners run first, so that they never share the cores
# with sign-off's own jobs and stretch a bench's wall time towards its time-out. -k runs every
# part even when an earlier one fails.
test: $(DEPS)
	@if [ $(JOBS) -ge 4 ]; then parallel=3; else parallel=1; fi; \
	status=0; $(MAKE) --no-print-directory -k -j $$parallel pytest clocking-corners signoff JOBS=$(JOBS) || status=$$?; \
	$(PYTHON) -m tools.cputime runs build/signoff || status=1; \
	grep -H "^cpu_s" build/clocking_*.log || status=1; \
	exit $$status

pytest: $(DEPS)
	@$(PYTHON) -m tools.cputime run --label pytest -- $(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config -j $(SIGNOFF_JOBS)"; \
	  signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

# Slicer, retiming, divider and demux timing with a marker pattern
clocking: $(DEPS)
	$(PYTHON) benches/clocking.py --corner $(CORNER)

# Clocking bench at every corner, one process each
clocking-corners: $(DEPS)
	@mkdir -p build
	@pids=""; for corner in $(CORNERS); do \
	  ( $(PYTHON) benches/clocking.py --corner $$corner > build/clocking_$$corner.log 2>&1 ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
	  echo "clocking $$corner:"; grep -E "^(setup|hold)_margin_[a-z0-9]+_ps|^word_order_ok|^cpu_s" build/clocking_$$corner.log | tr '\n' ' '; echo; \
	  grep -E "^clocking:|[Ee]rror|fail" build/clocking_$$corner.log || true; \
	done; \
	exit $$status

# The lane, the block benches and the clocking bench at the crossed corners, outside CI, about
# 180 CPU minutes; writes build/crossed/summary.md, copied to doc/crossed_corners.md
crossed: models
	$(PYTHON) -m tools.crossed --jobs 4 --out doc/crossed_corners.md

# The lane over six further mismatch draws and its own, at the slow hot corner with the largest
# inductors and the fast cold one with the smallest, outside CI, about 70 CPU minutes; writes
# build/lane_seeds/summary.rst, copied to doc/lane_seeds.rst
lane-seeds: models
	$(PYTHON) -m tools.lane_seeds --jobs $(JOBS) --out doc/lane_seeds.rst

# Every margin at one and two times the wire load, outside CI, about 150 CPU minutes; writes
# build/wire2x/summary.rst, copied to doc/wire_load.rst, and the capture margins to
# doc/margins_wire_load.png
wire2x: models
	$(PYTHON) -m tools.wire2x --jobs $(JOBS) --out doc/wire_load.rst --png doc/margins_wire_load.png

# Regenerate the channel ladder and its loss plot
channel: $(DEPS)
	$(PYTHON) channel/fit_channel.py

budget: $(DEPS)
	$(PYTHON) -m tools.budget

pending:
	@cat signoff/pending

clean:
	rm -rf build
