# ---------------------------------------------------------------------------
# nodeset_drawn_divider.toml    Divider with a layout key, for the guess test
# ---------------------------------------------------------------------------
# Deliberate test input. The divider has a layout key, so sign-off would
# simulate build/extracted/feedback_divider.spice, and the test reads an
# empty folder in place of build/extracted/.
[library]
cells     = ["gm_core", "feedback_divider"]
schematic = "spice/{cell}.spice"

[[cell]]
name       = "feedback_divider"
layout     = "build/layout/feedback_divider.gds"
parasitics = "c"
