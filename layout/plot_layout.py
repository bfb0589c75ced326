# Thimod layout picture

import pya

# Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd lyp=LYP]
view = pya.LayoutView()
view.load_layout(gds, 0)
if "lyp" in globals() and lyp:
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers so that the wiring reads
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (125, 44), (70, 16), (70, 5)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().cell.dbbox()
width = 700
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png} ({width} x {height} px)")
