# Core layout picture
import os

import pya

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS = os.path.join(ROOT, "build", "gds", "hiprailbuffer_core.gds")
PNG = os.path.join(ROOT, "doc", "hiprailbuffer_core_layout.png")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the built core with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Hide the marker layers that only clutter the picture, and outline the capacitor plates so that the array
# under them shows
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (32, 0), (128, 0)}
plates = {(36, 0), (67, 0), (125, 0), (126, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    source = (node.source_layer, node.source_datatype)
    if source in hidden:
        node.visible = False
    elif source in plates:
        node.dither_pattern = 1
    layers.next()

# Save a small picture
print(f"reading {os.path.relpath(GDS, ROOT)}")
view.save_image(PNG, 640, 1160)
print(f"wrote {os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} kB")
