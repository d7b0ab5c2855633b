# PNG of one or more drawn blocks for the docs: given several GDS, side by side on one scale,
# bottoms aligned; size is the image's width and height in pixels
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

layers = [
    (31, 0, 0xd0d0d0),
    (1, 0, 0x40a040),
    (5, 0, 0xd04040),
    (128, 0, 0xe0a020),
    (8, 0, 0x4060e0),
    (10, 0, 0xa040c0),
    (30, 0, 0x20a0a0),
    (50, 0, 0xc08040),
    (67, 0, 0x808080),
    (36, 0, 0xf0d000),
    (126, 0, 0x604020),
]
gap = 10.0

# blocks left to right, bottoms aligned
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sheet")
x = 0.0
for path in gds.split():
    block = db.Layout()
    block.read(path)
    source = block.top_cell()
    target = sheet.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + gap

with tempfile.TemporaryDirectory() as folder:
    merged = os.path.join(folder, "sheet.gds")
    sheet.write(merged)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(merged, False)
    for layer, datatype, colour in layers:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    width, height = (int(n) for n in size.split("x"))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
