"""Generates doc/flow_routed.png, the routed rx_ctrl from the flow's final GDS (run with $PYTHON_EXE)."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "rx_ctrl" / "base" / "6_final.gds"
IMAGE = ROOT / "doc" / "flow_routed.png"
PIXELS = 600
FILL_DATATYPE = 22


def main():
    if "FLOW_HOME" not in os.environ:
        return "image: FLOW_HOME must point at the ORFS flow directory"
    layer_properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    for path in (GDS, layer_properties):
        if not path.is_file():
            return f"image: {path} is missing"

    view = lay.LayoutView()
    view.load_layout(str(GDS), 0)
    view.load_layer_props(str(layer_properties))
    view.max_hier()

    # metal fill hides the routing, so it is left out of the picture
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if properties.source_datatype == FILL_DATATYPE:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(IMAGE), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    print(f"wrote {IMAGE.relative_to(ROOT)} from {GDS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
