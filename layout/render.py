import os
import pya

gds = globals().get("gds", "build/gds/cap_pair.gds")
png = globals().get("png", "doc/cap_pair_layout.png")
size = int(globals().get("size", "800"))
hide = [h for h in globals().get("hide", "").split(",") if h]   # layer/datatype pairs to leave out, e.g. 126/0
box = globals().get("box", "")                                    # x1,y1,x2,y2 in um: a window, default the whole cell
crop = globals().get("crop", "")                                  # "cell": the picture takes the cell's own proportions

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if "%d/%d" % (node.source_layer, node.source_datatype) in hide:
        node.visible = False
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if box:
    view.zoom_box(pya.DBox(*[float(v) for v in box.split(",")]))
elif crop == "cell":
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(1, 1))
else:
    view.zoom_fit()
bbox = view.box() if crop != "cell" else view.active_cellview().cell.dbbox().enlarged(1, 1)
height = max(1, int(size * bbox.height() / bbox.width()))
view.save_image(png, size, height)
print("wrote", png)
