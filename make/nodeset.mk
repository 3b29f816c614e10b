# ---------------------------------------------------------------------------
# nodeset.mk    Operating-point guesses of the DC and ac benches
# ---------------------------------------------------------------------------
.PHONY: nodesets

# Settles the analog top at every corner in both ranges, about five minutes
# on six cores. Run it after a change to a block, and commit its output.
nodesets: all
	$(PYTHON) benches/nodeset.py
