# tuba-port make targets

PYTHON ?= python3
JOBS ?= 8
CORNER ?= tt_25c
DEPS := build/.deps

CORNERS := tt_25c ss_105c ss_m40c ff_m40c

.PHONY: all deps lane test pytest signoff clocking clocking-corners channel budget pending clean

all: test

# Install the Python packages that the benches and tests import
$(DEPS):
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check scipy matplotlib pytest
	@touch $@

deps: $(DEPS)

# Whole transistor lane with PRBS-7 at one corner
lane: $(DEPS)
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/lane_eye.png

# Tests, then sign-off of every configuration
test: pytest clocking-corners signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config -j $(JOBS)"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@$(PYTHON) -m tools.cputime build/signoff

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
	  echo "clocking $$corner:"; grep -E "^(setup|hold)_|^word_order_ok|^cpu_s" build/clocking_$$corner.log | tr '\n' ' '; echo; \
	  grep -iE "error|fail" build/clocking_$$corner.log || true; \
	done; \
	exit $$status

# Regenerate the channel ladder and its loss plot
channel: $(DEPS)
	$(PYTHON) channel/fit_channel.py

budget: $(DEPS)
	$(PYTHON) -m tools.budget

pending:
	@cat signoff/pending

clean:
	rm -rf build
