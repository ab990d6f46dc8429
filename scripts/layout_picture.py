# Layout picture
#
# usage: klayout -zz -rd gds=GDS -rd out=PNG -rd lyp=LYP -r scripts/layout_picture.py

import pya

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (68, 44), (69, 44), (70, 44), (71, 44)}

# check the arguments
for name in ("gds", "out", "lyp"):
    if name not in globals():
        raise SystemExit(f"layout_picture: -rd {name}=... is missing")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()

# show wells, diffusion, poly and the metal stack only
shown = 0
for layer in view.each_layer():
    visible = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.visible = visible
    shown += visible
if shown == 0:
    raise SystemExit("layout_picture: none of the shown layers is in the layer properties")

# write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(out, 1200, 1200, 0, 0, 0, pya.DBox(), False)
print(f"layout_picture: wrote {out} with {shown} layers")
