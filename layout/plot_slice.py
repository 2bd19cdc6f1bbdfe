# Generates doc/slice_layout.png from build/layout/arasnap_slice.gds (run `make layout` first)
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SHOWN = {"Activ.drawing", "GatPoly.drawing", "NWell.drawing", "Metal1.drawing", "Metal2.drawing",
         "Metal3.drawing", "Metal4.drawing", "Metal5.drawing"}


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / "arasnap_slice.gds"), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # drawing layers and port labels only
    for layer in view.each_layer():
        layer.visible = layer.name in SHOWN or layer.name in ("Metal3.pin", "Metal4.pin", "Metal5.pin")
    # fit the picture to the column's own aspect
    box = view.active_cellview().cell.dbbox()
    height = 1400
    width = max(320, int(height * box.width() / box.height() * 1.15))
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "slice_layout.png"), width, height)


if __name__ == "__main__":
    main()
