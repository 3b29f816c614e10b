# ---------------------------------------------------------------------------
# sequencer_layout.py    Picture of the routed sequencer
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
ROUTED_GDS       = Path("build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds")


def main() -> None:
    parser = argparse.ArgumentParser(prog="sequencer_layout")
    parser.add_argument("gds", type=Path, nargs="?", default=ROUTED_GDS)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/sequencer_layout.png"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.output), 700, 730)


if __name__ == "__main__":
    main()
