#------------------------------------------------------------------------------
# gl_fork.py   Pitchfork coupling capacitor of interleaved Metal4 tines
#------------------------------------------------------------------------------
import os
import pya

TINE_WIDTH = 0.20    # M4.a minimum
TINE_SPACE = 0.21    # M4.b minimum
TINES      = 7       # wire, driver, ..., wire: 6 facing gaps
FACING     = 25.5    # facing length, um: C_c = C_w / 23 for 50 mV at 1.2 V
END_GAP    = 0.30    # tine end to the other spine, um
SPINE      = 0.40    # spine width, um

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gl_fork")

METAL4 = layout.layer(50, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def port(metal, name, x, y, size):
    # pin shape and text, as the kit's own cells carry them
    box(layout.layer(metal, 2), x, y, x + size, y + size)
    top.shapes(layout.layer(metal, 25)).insert(pya.DText(name, x + size / 2, y + size / 2))


#----- spines -----------------------------------------------------------------
height = TINES * TINE_WIDTH + (TINES - 1) * TINE_SPACE
tine_length = FACING + END_GAP
driver_spine = 0.0
wire_spine = SPINE + FACING + 2 * END_GAP
box(METAL4, driver_spine, 0, driver_spine + SPINE, height)
box(METAL4, wire_spine, 0, wire_spine + SPINE, height)

#----- tines ------------------------------------------------------------------
# even tines belong to the wire side, so it shields the driver side's edges
for i in range(TINES):
    y = i * (TINE_WIDTH + TINE_SPACE)
    if i % 2:
        box(METAL4, SPINE, y, SPINE + tine_length, y + TINE_WIDTH)
    else:
        box(METAL4, wire_spine - tine_length, y, wire_spine, y + TINE_WIDTH)

port(50, "a", driver_spine, height / 2 - SPINE / 2, SPINE)
port(50, "b", wire_spine, height / 2 - SPINE / 2, SPINE)

#----- substrate tie ----------------------------------------------------------
# beyond the extractor's 8 um side halo, so that the tie's own Metal1 is not
# counted in the tines' capacitance to substrate
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.6u", "l": "0.6u"})
centre = tap.dbbox().center()
tie = pya.DPoint(wire_spine / 2, -8.5)
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tie - centre)))
box(layout.layer(8, 0), tie.x - 0.3, tie.y - 0.3, tie.x + 0.3, tie.y + 0.3)
port(8, "vss", tie.x - 0.2, tie.y - 0.2, 0.4)

#----- output -----------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/gl_fork.gds")
