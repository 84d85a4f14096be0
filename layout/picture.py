# Core layout picture

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
    sys.exit(f"picture: no layout in {gds}")

# Draw every layer in the kit's colours, without the labels
print(f"picture: drawing {gds}")
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 760)
print(f"picture: wrote {png}")
