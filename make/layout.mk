# ---------------------------------------------------------------------------
# layout.mk    Drawn blocks and their pictures
# ---------------------------------------------------------------------------
LAYOUT_BUILD   := $(BUILD)/layout
LAYOUT_SCRIPTS := $(filter-out layout/drawing.py,$(wildcard layout/*.py))
LAYOUT_BLOCKS  := $(basename $(notdir $(LAYOUT_SCRIPTS)))
LAYOUT_GDS     := $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)

# Picture sizes in pixels, width and height
PICTURE_gm_core          := 900 1200
PICTURE_feedback_divider := 900 1000
PICTURE_folded_cascode   := 900 1020
PICTURE_output_stage     := 1000 720
PICTURE_cm_loop          := 500 1100

.PHONY: layout layout-plot

all: $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

$(LAYOUT_BUILD)/%.gds: layout/%.py layout/drawing.py make/layout.mk
	$(PYTHON) layout/$*.py --output $@

# The pictures are committed, so this is run by hand after a change.
layout-plot: $(LAYOUT_GDS)
	$(foreach block,$(LAYOUT_BLOCKS),$(PYTHON) doc/plots/layout_picture.py $(LAYOUT_BUILD)/$(block).gds \
	    --output doc/plots/$(block)_layout.png --size $(or $(PICTURE_$(block)),900 900) && ) true
