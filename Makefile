# tuba-port make targets

PYTHON ?= python3
JOBS ?= 8
CORNER ?= tt_25c
DEPS := build/.deps

.PHONY: all deps lane test pytest signoff clocking channel budget pending clean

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
test: pytest signoff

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

# Regenerate the channel ladder and its loss plot
channel: $(DEPS)
	$(PYTHON) channel/fit_channel.py

budget: $(DEPS)
	$(PYTHON) -m tools.budget

pending:
	@cat signoff/pending

clean:
	rm -rf build
