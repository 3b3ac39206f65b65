"""Picture of the drawn core for the documents: python layout/picture.py GDS PNG, with KLayout's Python module."""
import sys

import klayout.lay as lay
import klayout.db as db
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()

# wells, diffusion, poly, metals and MIM only
keep = {(64, 20): 0xd8d8a0, (65, 20): 0x40a040, (66, 20): 0xd03030, (67, 20): 0x9090ff,
        (68, 20): 0x2040c0, (69, 20): 0xc040c0, (70, 20): 0x20a0a0, (71, 20): 0xe08020, (89, 44): 0x804020}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in keep
    if key in keep:
        props.fill_color = keep[key]
        props.frame_color = keep[key]
        props.dither_pattern = 1 if key == (64, 20) else 5
    view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
view.save_image(sys.argv[2], 700, 1050)
