# Runs inside batch KLayout: klayout -zz -r layout/picture.py -rd gds=FILE -rd lyp=FILE -rd out=FILE.png [-rd width=PIXELS]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", 1600))
view.save_image(out, width, int(width * box.height() / box.width()) + 40)
