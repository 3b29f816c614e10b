# ---------------------------------------------------------------------------
# flow.mk    Sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
FLOW_GDS := $(BUILD)/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

.PHONY: flow flow-plot

# Sign-off runs the flow as a bench of its own, so it stays out of all.
flow:
	$(PYTHON) flow/run.py

# The picture is committed, so this is run by hand after a change.
flow-plot:
	test -f $(FLOW_GDS) || $(MAKE) --no-print-directory flow
	$(PYTHON) doc/plots/layout_picture.py $(FLOW_GDS) --output doc/plots/sequencer_layout.png --size 700 730
