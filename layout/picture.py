import os

import pya

# Run as: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png
SIZE = 600  # pixels along the longer side
MARGIN = 0.03  # of the cell's width, on each side
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(MARGIN * view.active_cellview().cell.dbbox().width())
scale = SIZE / max(box.width(), box.height())
view.save_image_with_options(png, max(1, round(scale * box.width())), max(1, round(scale * box.height())), 0, 0, 0, box, False)
