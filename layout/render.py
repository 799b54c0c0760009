# ----------------------------------------------------------------------------
# render.py  small PNG of a drawn block
# ----------------------------------------------------------------------------
import os
import pya

GDS = os.environ.get("LAYOUT_GDS", "build/layout/mixer_core.gds")
PNG = os.environ.get("LAYOUT_PNG", "doc/mixer_core.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers shown: metals, vias, MIM, active, poly and resistor bodies
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0),
         (31, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0),
         (126, 0), (133, 0), (134, 0), (128, 0)}
LONGEST = 900

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# The longer side takes 900 pixels, the other follows the block's outline.
box = view.cellview(0).cell.dbbox()
scale = LONGEST / max(box.width(), box.height())
view.save_image(PNG, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
