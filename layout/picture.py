import os

import pya

# Run as: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png
WIDTH = 900  # pixels
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, WIDTH, max(1, round(WIDTH * box.height() / box.width())))
