# ---------------------------------------------------------------------------
# layout.mk    Drawn blocks and their pictures
# ---------------------------------------------------------------------------
LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/gm_core.gds
DIVIDER_GDS  := $(LAYOUT_BUILD)/feedback_divider.gds

.PHONY: layout layout-plot

all: $(LAYOUT_GDS) $(DIVIDER_GDS)

layout: $(LAYOUT_GDS) $(DIVIDER_GDS)

$(LAYOUT_GDS): layout/gm_core.py layout/drawing.py make/layout.mk
	$(PYTHON) layout/gm_core.py --output $@

$(DIVIDER_GDS): layout/feedback_divider.py layout/drawing.py make/layout.mk
	$(PYTHON) layout/feedback_divider.py --output $@

# The pictures are committed, so this is run by hand after a change.
layout-plot: $(LAYOUT_GDS) $(DIVIDER_GDS)
	$(PYTHON) doc/plots/layout_picture.py $(LAYOUT_GDS) --output doc/plots/gm_core_layout.png --size 900 1200
	$(PYTHON) doc/plots/layout_picture.py $(DIVIDER_GDS) --output doc/plots/feedback_divider_layout.png --size 900 1000
