# ---------------------------------------------------------------------------
# plots.mk    Datasheet plots from a sign-off run
# ---------------------------------------------------------------------------
PLOT_RUNS ?= $(BUILD)/signoff/bolmira/spec
PLOT_PATH := PYTHONPATH=$(CURDIR):$(CURDIR)/doc/plots

.PHONY: plots

# The plots are committed, so this is run by hand on the run folders of the
# CI run that the datasheet quotes.
plots:
	$(PLOT_PATH) $(PYTHON) doc/plots/transfer_inl.py $(PLOT_RUNS)
	$(PLOT_PATH) $(PYTHON) doc/plots/loop_gain.py $(PLOT_RUNS)
	$(PLOT_PATH) $(PYTHON) doc/plots/noise.py $(PLOT_RUNS)
	$(PLOT_PATH) $(PYTHON) doc/plots/bridge_step.py $(PLOT_RUNS)
	$(PLOT_PATH) $(PYTHON) doc/plots/startup.py $(PLOT_RUNS)
