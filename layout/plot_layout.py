"""Renders a drawn GDS (the core by default) to a PNG with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

# the implants and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (64, 20)}


def render(gds, png, width, height):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    size = [int(value) for value in sys.argv[3:5]] or [900, 1300]
    render(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_core.gds",
           sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png", *size)
