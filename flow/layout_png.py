import pya

# routing layers of sky130 and their colours
METALS = [("met1", 68, 20, 0x3050ff), ("met2", 69, 20, 0xe03030),
          ("met3", 70, 20, 0x20a040), ("met4", 71, 20, 0xc080e0), ("met5", 72, 20, 0xe0a000)]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)  # noqa: F821
view.clear_layers()
for name, layer, datatype, colour in METALS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 560, 560)  # noqa: F821
