# Layout pictures for the documents
# This script generates doc/ota_layout.png and doc/caparray_layout.png from the built GDS files.
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 640, 640

for name in ("ota", "caparray"):
    source, picture = f"build/gds/{name}.gds", f"doc/{name}_layout.png"
    print(f"render: {source} -> {picture}")

    # show every layer from the kit's colours, flat
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
