# Layout picture

import pya

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(image, int(width), int(height))
print("wrote " + image)
