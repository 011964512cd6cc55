#------------------------------------------------------------------------------
# plot.py   Picture of a drawn cell in the kit's colours
#------------------------------------------------------------------------------
# cell, out and an optional window (x1,y1,x2,y2 in um) arrive with -rd
import os
import pya

WIDTH_PX = 900
HIDDEN   = {(14, 0), (63, 0), (51, 0), (40, 0), (32, 0)}   # implant and marker layers

view = pya.LayoutView()
view.load_layout(f"build/layout/{cell}.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

#----- layers -----------------------------------------------------------------
for properties in view.each_layer():
    source = (properties.source_layer, properties.source_datatype)
    properties.visible = source not in HIDDEN
    if source == (31, 0):
        properties.dither_pattern = 1    # well as an outline
    if source == (10, 0):
        # the kit's pale grey Metal2 vanishes on a white page
        properties.fill_color = properties.frame_color = 0xd08000
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

#----- window -----------------------------------------------------------------
try:
    area = pya.DBox(*(float(v) for v in window.split(",")))
except NameError:
    area = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(area)
height_px = max(120, round(WIDTH_PX * area.height() / area.width()))

os.makedirs(os.path.dirname(out), exist_ok=True)
view.save_image_with_options(out, WIDTH_PX, height_px, 0, 1, 0, area, False)
