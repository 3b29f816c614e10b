# ---------------------------------------------------------------------------
# gm_core_layout.py    Picture of the drawn gm_core
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main() -> None:
    parser = argparse.ArgumentParser(prog="gm_core_layout")
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/layout/gm_core.gds"))
    parser.add_argument("--output", type=Path, default=Path("doc/plots/gm_core_layout.png"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.output), 900, 1200)


if __name__ == "__main__":
    main()
