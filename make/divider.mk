# ---------------------------------------------------------------------------
# divider.mk    Feedback divider netlist and its freshness check
# ---------------------------------------------------------------------------
.PHONY: divider check-divider

all: check-divider

divider:
	$(PYTHON) spice/feedback_divider.py --output spice/feedback_divider.spice

check-divider:
	@mkdir -p $(BUILD)/divider
	$(PYTHON) spice/feedback_divider.py --output $(BUILD)/divider/feedback_divider.spice
	diff -u spice/feedback_divider.spice $(BUILD)/divider/feedback_divider.spice
