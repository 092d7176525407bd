# Run: klayout -zz -r layout/picture.py -rd gds=build/gds/quad_core.gds -rd png=doc/quad_core.png
import os
import pya

GDS = globals().get("gds", "build/gds/quad_core.gds")
PNG = globals().get("png", "doc/quad_core.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Only the layers that show the floorplan: poly resistors, emitters, metals and MIM
shown = {(5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (33, 0), (1, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(PNG, 900, 900)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
