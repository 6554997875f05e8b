import pya

layers = [
    ((64, 20), "#b0b0b0", 0),   # nwell
    ((65, 20), "#40a040", 1),   # diff
    ((66, 20), "#d04040", 1),   # poly
    ((67, 20), "#8080ff", 1),   # li
    ((68, 20), "#3050c0", 1),   # metal1
    ((69, 20), "#c040c0", 1),   # metal2
    ((70, 20), "#30a0a0", 1),   # metal3
    ((71, 20), "#d09020", 1),   # metal4
    ((89, 44), "#602080", 1),   # capm
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for (layer, datatype), colour, dither in layers:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.remove_unused_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# picture of the cell's own aspect, 1400 pixels on its longer side
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1400.0 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
