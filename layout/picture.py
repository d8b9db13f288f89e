# Run as: $PYTHON_EXE layout/picture.py build/gds/tl_core.gds doc/tl_core_layout.png
import os
import sys

import klayout.lay as lay

# implant, block and marker layers hide the devices, so they are left out
HIDDEN = {(7, 0), (14, 0), (28, 0), (52, 0), (111, 0), (189, 4)}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1000)
