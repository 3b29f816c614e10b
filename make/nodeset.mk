# ---------------------------------------------------------------------------
# nodeset.mk    Operating-point guesses of the DC and ac benches
# ---------------------------------------------------------------------------
.PHONY: nodesets

# Settles the analog top at every corner with each logic input high in turn,
# twelve transients in parallel. Run it after a change to a block, and commit
# its output.
nodesets: all
	$(PYTHON) benches/nodeset.py
