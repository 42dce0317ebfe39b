import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

GDS = Path("build/layout/tia_core.gds")
PNG = Path("doc/tia_core_layout.png")
WIDTH = 800  # pixels
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, png, width=WIDTH):
    """Write a PNG of the top cell of gds, every level of the hierarchy shown."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise ValueError(f"{gds} holds an empty top cell")
    # A margin of 2% a side.
    box = box.enlarged(kdb.DVector(box.width() * 0.02, box.height() * 0.02))
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = Path(argv[0]) if argv else GDS
    png = Path(argv[1]) if len(argv) > 1 else PNG
    width, height = draw(gds, png)
    print(f"{png}: {width} x {height} px from {gds}")


if __name__ == "__main__":
    main()
