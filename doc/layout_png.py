# Drawn array picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "gm_array.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "gm_array_layout.png"
    if not gds.is_file():
        sys.exit(f"layout_png: no layout at {gds}")

    # draw every layer of the top cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 900
    width = max(200, int(height * box.width() / box.height()) + 60)
    view.save_image(str(out), width, height)
    print(f"layout_png: {gds} drawn to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
