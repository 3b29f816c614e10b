# ---------------------------------------------------------------------------
# nodeset.mk    Operating-point guesses of the DC and ac benches
# ---------------------------------------------------------------------------
NODESET_JOBS ?= 3

.PHONY: nodesets

# Settles the netlists that sign-off simulates at every corner of
# bolmira.limits.toml and crossings.toml with each logic input high in turn,
# NODESET_JOBS transients at a time. Run it after a change to a block or a
# new layout key, and commit its output.
nodesets: all extracted
	$(PYTHON) benches/nodeset.py --jobs $(NODESET_JOBS)
