# ---------------------------------------------------------------------------
# opastim_core_layout.py         draws the core layout into a PNG
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_core_layout.png is written by this script
# from the GDS that `make layout` builds. Run from the project's root:
#   $PYTHON_EXE doc/opastim_core_layout.py [GDS] [PNG]

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opastim_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/opastim_core_layout.png"

# layer, datatype, colour; drawn bottom to top
layers = [
    (64, 20, 0x9fc5e8),   # nwell
    (65, 20, 0x38761d),   # diffusion
    (66, 20, 0xcc0000),   # poly
    (67, 20, 0x8e7cc3),   # local interconnect
    (68, 20, 0x3d85c6),   # metal 1
    (69, 20, 0xe69138),   # metal 2
    (70, 20, 0x6aa84f),   # metal 3
    (71, 20, 0xa64d79),   # metal 4
    (89, 44, 0x666666),   # MIM capacitor
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1300)
