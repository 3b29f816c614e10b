# ---------------------------------------------------------------------------
# Makefile    Bolmira build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON ?= python3
BUILD  := build

.PHONY: all test signoff bridge pending clean

all:

include $(sort $(wildcard make/*.mk))

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bolmira.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
