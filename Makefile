# ---------------------------------------------------------------------------
# Makefile    Bolmira build, tests and sign-off
# ---------------------------------------------------------------------------
SHELL          := /bin/bash
PYTHON         ?= python3
BUILD          := build
CONFIG         := signoff/bolmira.toml
AMPLIFIER      := signoff/common/amplifier.toml
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REPORTS        := $(BUILD)/reports

.PHONY: all setup test signoff bridge bridge-long pending clean

all:

include $(sort $(wildcard make/*.mk))

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

# ---------------------------------------------------------------------------
# Main job: the bridge bench at the typical corner, both ranges
# ---------------------------------------------------------------------------
bridge: setup all
	signoff sim $(CONFIG) bridge --corner tt --samples 0

# Conversions of 4096 CLK periods, as the ADC runs them, at the typical corner.
# Range H takes about 35 minutes of analysis, so this is not part of sign-off.
# The bench's own reader expects conversions of 64 CLK periods and fails on
# these, so the status of signoff is not taken. The reader below reads the
# record instead, and fails on a missing or short one.
bridge-long: setup all
	-signoff sim $(CONFIG) bridge --corner tt --samples 0 --at conv_clocks=4096 --at range_select=0
	$(PYTHON) -m measure.bridge $(BUILD)/signoff/bolmira.sim.bridge/spec/bridge/*/bridge.dat \
	    --range-select 0 --half-period 20e-6 --halves 128 --lead 0.2e-6 --baseline 0 --step 2 --end 10252.0875e-6

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# Every configuration in signoff/ is run, the crossings too, side by side for
# the wall time. Each report is printed whole as its run ends, and signoff's
# exit status decides after the pending list is printed.
signoff: all
	@mkdir -p $(REPORTS); status=0; declare -A names; \
	for config in $(CONFIGURATIONS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config >$(REPORTS)/$$name.log 2>&1 & names[$$!]=$$name; \
	done; \
	while [ $${#names[@]} -gt 0 ]; do \
	    wait -n -p finished; code=$$?; \
	    echo; cat $(REPORTS)/$${names[$$finished]}.log; \
	    [ $$code -eq 0 ] || status=$$code; \
	    unset "names[$$finished]"; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
