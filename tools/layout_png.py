import sys

import pya

if len(sys.argv) not in (3, 5, 9):
    sys.exit('usage: layout_png.py IN.gds OUT.png [WIDTH HEIGHT [X1 Y1 X2 Y2]]')
source, target = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 900)

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')

# fixed colours for the layers that tell the floorplan
COLOURS = {(1, 0): 0x00a000, (5, 0): 0xd00000, (8, 0): 0x0000c0, (10, 0): 0xa0a0ff, (30, 0): 0x00c0c0,
           (50, 0): 0xc000c0, (67, 0): 0xc0a000, (126, 0): 0x806040, (36, 0): 0x404040, (31, 0): 0xc0c0c0}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in COLOURS
    if key in COLOURS:
        node.fill_color = node.frame_color = COLOURS[key]
        node.dither_pattern = 5
    view.set_layer_properties(layers, node)
    layers.next()
if len(sys.argv) == 9:
    view.zoom_box(pya.DBox(*map(float, sys.argv[5:9])))
else:
    view.zoom_fit()
view.save_image(target, width, height)
