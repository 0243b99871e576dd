import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("usage: klayout -zz -rd gds=FILE -rd png=FILE [-rd cell=NAME] [-rd width=PIXELS] -r render_png.py")
width = int(globals().get("width", 800))

view = pya.LayoutView()
view.load_layout(gds, "sg13g2", True)
layout = view.cellview(0).layout()
name = globals().get("cell")
if name:
    view.select_cell(layout.cell(name).cell_index(), 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# fill and frame colours of the layers that show the drawing, the rest hidden
shown = {
    (31, 0): "#b0b0ff", (44, 0): "#e0c0e0", (1, 0): "#40c040", (5, 0): "#d03030",
    (8, 0): "#3060ff", (10, 0): "#c0a000", (30, 0): "#ff8000", (67, 0): "#008080",
    (126, 0): "#804000", (36, 0): "#606060", (128, 0): "#a000a0",
}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in shown
    if key in shown:
        properties.fill_color = int(shown[key][1:], 16)
        properties.frame_color = int(shown[key][1:], 16)
        properties.dither_pattern = 5
    view.set_layer_properties(iterator, properties)
    iterator.next()

cell = layout.cell(name) if name else layout.top_cell()
box = cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
size = os.path.getsize(png)
print(f"wrote {png}, {width} x {height} pixels, {size} bytes")
if size > 300_000:
    raise SystemExit(f"{png} is over 300 kB: pass a smaller width")
