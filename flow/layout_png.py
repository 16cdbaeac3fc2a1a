# ----------------------------------------------------------------------------
# layout_png.py  PNG of the routed tx_logic for the documents
# ----------------------------------------------------------------------------
# klayout -zz -r flow/layout_png.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import pya

SIZE = 600

# drawn metal M1 to M7 only, as the cell layers hide the routing
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layer.next()

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.save_image(png, SIZE, SIZE)
