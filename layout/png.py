# ============================================================
# png.py -- picture of a drawn block
# ============================================================

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# layers shown, drawing purpose only: wells, diffusion, poly, metals, MIM
shown = {64: "#c0c0ff", 65: "#00b000", 66: "#d00000", 67: "#8080ff",
         68: "#0000ff", 69: "#ff00ff", 70: "#00c0c0", 71: "#c08000",
         72: "#808080", 89: "#ffa0a0"}
view.clear_layers()
for layer, colour in shown.items():
    props = lay.LayerProperties()
    props.source = f"{layer}/20"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
height = int(width * view.box().height() / max(view.box().width(), 1))
view.save_image(png, width, max(height, 200))
