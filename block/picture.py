# ------------------------------------------------------------------------
# picture.py    picture of the routed block
# ------------------------------------------------------------------------

import pya

WIDTH = 900


def draw(gds, lyp, out):
    view = pya.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(out, WIDTH, int(WIDTH * box.height() / box.width()))


draw(gds, lyp, out)  # noqa: F821 (gds, lyp and out are set by -rd)
