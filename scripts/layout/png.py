# Render a GDS cell to PNG with the kit's layer colours, to check a layout by eye.
# usage: klayout -zz -r scripts/layout/png.py -rd gds=X.gds -rd png=X.png [-rd px=1200]
import os
import pya

gds, png = globals()["gds"], globals()["png"]
px = int(globals().get("px") or 1200)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                   "libs.tech/klayout/tech/sky130A.lyp")
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, px, px)
print("wrote", png)
