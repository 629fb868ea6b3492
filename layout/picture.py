# picture of the drawn core for the documents: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
import pya

shown = {(36, 0): 0xd8d8d8, (126, 0): 0x3060c0, (125, 0): 0x000000, (10, 0): 0x20a020,
         (30, 0): 0xd02020, (1, 0): 0x80c080, (5, 0): 0xc04040}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

# MIM as outlines, the straps and wiring solid, everything else hidden
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if props.visible:
        props.fill_color = props.frame_color = shown[key]
        props.dither_pattern = 1 if key == (36, 0) else 0
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(png, 700, 700)
