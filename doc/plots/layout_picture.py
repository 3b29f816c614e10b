# ---------------------------------------------------------------------------
# layout_picture.py    Picture of a GDS layout
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main() -> None:
    parser = argparse.ArgumentParser(prog="layout_picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--size", type=int, nargs=2, default=(900, 1200), metavar=("WIDTH", "HEIGHT"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.output), *args.size)


if __name__ == "__main__":
    main()
