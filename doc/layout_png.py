# ht_comparator layout picture

import pya

# klayout -zz -r doc/layout_png.py -rd source=GDS -rd target=PNG -rd caption=TEXT
source = globals().get("source", "build/layout/ht_comparator.gds")
target = globals().get("target", "doc/ht_comparator_layout.png")
caption = globals().get("caption", "")
width = int(globals().get("width", "500"))

# layers shown, bottom up
LAYERS = [
    ((64, 20), "nwell", 0x8080ff, 3),
    ((65, 20), "diff", 0x00cc00, 1),
    ((65, 44), "tap", 0x009900, 1),
    ((66, 20), "poly", 0xff0000, 1),
    ((67, 20), "li", 0xcc66cc, 2),
    ((68, 20), "met1", 0x0066ff, 1),
    ((69, 20), "met2", 0xff66cc, 1),
    ((70, 20), "met3", 0x00cccc, 1),
    ((71, 20), "met4", 0x996633, 1),
    ((255, 0), "caption", 0x000000, 1),
]

print(f"layout_png: reading {source}", flush=True)
view = pya.LayoutView()
view.load_layout(source, True)
layout = view.cellview(0).layout()
top = layout.top_cell()
bbox = top.dbbox()

# caption under the cell
if caption:
    layer = layout.layer(255, 0)
    size = bbox.width() / 70.0
    text = pya.DText(caption, pya.DTrans(bbox.left, bbox.bottom - 2.0 * size))
    text.size = size
    top.shapes(layer).insert(text)
    bbox = bbox + pya.DBox(bbox.left, bbox.bottom - 3.0 * size, bbox.right, bbox.bottom)

view.max_hier()
view.clear_layers()
for (layer, datatype), name, colour, pattern in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "true")
view.set_config("default-text-size", "1")

margin = bbox.width() / 50.0
view.zoom_box(bbox.enlarged(margin, margin))
height = int(width * (bbox.height() + 2 * margin) / (bbox.width() + 2 * margin))
print(f"layout_png: {bbox.width():.1f} um by {bbox.height():.1f} um, writing {target} at {width} by {height}",
      flush=True)
view.save_image(target, width, height)
print("layout_png: done", flush=True)
