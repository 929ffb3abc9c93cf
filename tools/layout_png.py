# ============================================================================
# layout_png.py    picture of a drawn block for the README
# ============================================================================
# Writes a PNG from a drawn block's GDS, which `signoff extract` leaves in
# build/extracted, 960 pixels tall and as wide as the block's aspect. Run by
# KLayout in batch mode:
#   klayout -b -r tools/layout_png.py -rd gds=build/extracted/column.gds -rd png=doc/column_layout.png

import pya

# ----------------------------------------------------------------------------
# Layers shown (GDS layer/datatype, colour)
# ----------------------------------------------------------------------------

LAYERS = [
    ("nwell", "64/20", 0xc8c8ff),
    ("diff", "65/20", 0x40c040),
    ("tap", "65/44", 0x208020),
    ("poly", "66/20", 0xe04040),
    ("li", "67/20", 0xb060ff),
    ("met1", "68/20", 0x4080ff),
    ("met2", "69/20", 0xff60c0),
    ("met3", "70/20", 0x20c0c0),
    ("capm", "89/44", 0xffb000),
    ("met4", "71/20", 0x808000),
    ("capm2", "97/44", 0xff8000),
    ("met5", "72/20", 0x606060),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for name, source, colour in LAYERS:
    layer = pya.LayerProperties()
    layer.source = source
    layer.name = name
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
view.save_image(png, max(200, round(960 * box.width() / box.height()) + 60), 960)
print("wrote %s" % png)
