# ---------------------------------------------------------------------------
# layout.mk    Drawn gm_core and its picture
# ---------------------------------------------------------------------------
LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/gm_core.gds

.PHONY: layout layout-plot

all: $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/gm_core.py layout/drawing.py make/layout.mk
	$(PYTHON) layout/gm_core.py --output $@

# The picture is committed, so this is run by hand after a change.
layout-plot: $(LAYOUT_GDS)
	$(PYTHON) doc/plots/layout_picture.py $(LAYOUT_GDS) --output doc/plots/gm_core_layout.png --size 900 1200
