# Renders a drawn cell's GDS to a small PNG with KLayout in batch (-rd gds, png, width, optional box=x1,y1,x2,y2).
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = view.active_cellview().layout()
top = layout.top_cell()
if "box" in globals() and box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
size = int(globals().get("width", 600))
bbox = top.dbbox() if not ("box" in globals() and box) else pya.DBox(x1, y1, x2, y2)
height = max(1, int(size * bbox.height() / bbox.width()))
view.save_image(png, size, height)
