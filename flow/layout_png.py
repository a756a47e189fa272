# KLayout (klayout -zz -r): a PNG of one cell with the kit's layer colours.
# -rd gds=... -rd out=... -rd lyp=... -rd width=...
import pya

lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds, 0)           # noqa: F821 (set by -rd)
lv.load_layer_props(lyp)         # noqa: F821
lv.max_hier()
lv.zoom_fit()
w = int(width)                   # noqa: F821
lv.save_image(out, w, int(w * 0.42))   # noqa: F821
