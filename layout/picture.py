# Layout picture

import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
properties = sys.argv[3] if len(sys.argv) > 3 else None

# Draw every level with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
if properties:
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 800, 700)
print(f"picture: wrote {target}")
