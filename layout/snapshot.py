# ============================================================================
# snapshot.py  PNG pictures of the drawn blocks
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def snapshot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"{LAYER_PROPERTIES}: no layer properties")
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Keep the block's aspect ratio.
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of each drawn block")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--folder", type=Path, default=Path("doc/layout"))
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for gds in arguments.gds:
        if not gds.is_file():
            print(f"snapshot: {gds}: no such layout", file=sys.stderr)
            return 1
        snapshot(gds, arguments.folder / f"{gds.stem}.png", arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
