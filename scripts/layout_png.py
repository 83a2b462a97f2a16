# GUNSAR layout picture
import sys
import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gunsar_cdac.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/cdac_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
window = [float(v) for v in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

# Show the routing layers, from diffusion up to met4
layers = {
    (65, 20): 0x3060c0, (66, 20): 0xa03030, (67, 20): 0x8080ff, (68, 20): 0x4080ff,
    (69, 20): 0xe0a020, (70, 20): 0x20b040, (89, 44): 0xc040c0, (71, 20): 0x808080,
    (64, 20): 0x606020,
}
print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in layers.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
if window:
    view.zoom_box(pya.DBox(*window))
else:
    view.zoom_fit()
cell_box = view.active_cellview().cell.dbbox()
height = int(width * cell_box.height() / cell_box.width()) if not window else int(width * (window[3] - window[1]) / (window[2] - window[0]))
view.save_image(png, width, max(height, 100))
print(f"wrote {png}, {width} x {height} pixels")
