import os
import pya

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
# the picture keeps the cell's aspect, its longer side 1100 pixels
box = view.active_cellview().cell.dbbox()
scale = 1100 / max(box.width(), box.height())
view.save_image(os.environ["PNG"], max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
