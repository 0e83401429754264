import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    render(Path(sys.argv[1]), Path(sys.argv[2]))
