# ---------------------------------------------------------------------------
# nodeset.mk    Operating-point guesses of the DC and ac benches
# ---------------------------------------------------------------------------
.PHONY: nodesets

# Settles the analog top at every corner of bolmira.limits.toml and
# crossings.toml with each logic input high in turn, three transients at a
# time. Run it after a change to a block, and commit its output.
nodesets: all
	$(PYTHON) benches/nodeset.py
