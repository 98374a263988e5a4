import os

import pya

# Called with -rd gds=FILE -rd png=FILE -rd height=PIXELS.
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox()
image_height = int(height)
image_width = int(image_height * box.width() / box.height())
view.save_image(png, image_width, image_height)
print(f"wrote {png}: {image_width} x {image_height}")
