#------------------------------------------------------------------------------
# wire_seg.py   100 um twisted Metal4 pair between grounded neighbours
#------------------------------------------------------------------------------
import os
import pya

WIDTH     = 0.8     # wire width, um
SPACE     = 0.8     # wire to wire and wire to neighbour, um
LENGTH    = 100.0   # segment length, um
TWIST     = 50.0    # centre of the crossing, um
VIA       = 0.19    # Via1 to Via4 square, um
VIA_SPACE = 0.22

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("wire_seg")

METAL4 = layout.layer(50, 0)
VIA4   = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def via_array(x1, y1):
    # 2 x 2 cuts centred in a WIDTH square
    offset = (WIDTH - 2 * VIA - VIA_SPACE) / 2
    for i in range(2):
        for j in range(2):
            x = x1 + offset + i * (VIA + VIA_SPACE)
            y = y1 + offset + j * (VIA + VIA_SPACE)
            box(VIA4, x, y, x + VIA, y + VIA)


def tie_stack(x, y):
    # pads of 0.6 um clear the 0.144 um2 minimum area of Metal2 and Metal3
    for metal, cut in ((8, 19), (10, 29), (30, 49)):
        box(layout.layer(metal, 0), x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        box(layout.layer(cut, 0), x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def port(layer_number, name, x, y):
    # pin shape and text, as the kit's own cells carry them
    pin = layout.layer(layer_number, 2)
    text = layout.layer(layer_number, 25)
    top.shapes(pin).insert(pya.DBox(x, y, x + WIDTH, y + WIDTH))
    top.shapes(text).insert(pya.DText(name, x + WIDTH / 2, y + WIDTH / 2))


#----- tracks -----------------------------------------------------------------
pitch = WIDTH + SPACE
bottom, track_a, track_b, upper = (i * pitch for i in range(4))

#----- grounded neighbours ----------------------------------------------------
# extended past the near end to carry the substrate ties clear of the pair
tie_x = -3.0
for y in (bottom, upper):
    box(METAL4, tie_x, y, LENGTH, y + WIDTH)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.6u", "l": "0.6u"})
    centre = tap.dbbox().center()
    shift = pya.DVector(tie_x + 0.6 - centre.x, y + WIDTH / 2 - centre.y)
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(shift)))
    tie_stack(tie_x + 0.6, y + WIDTH / 2)
port(50, "vss", tie_x + 1.2, bottom)
port(50, "vss", tie_x + 1.2, upper)

#----- twist ------------------------------------------------------------------
# p climbs to Metal5 on track a, crosses, and drops to track b once n has left
# it; n jogs on Metal4 between the two Metal5 landings
p_up   = TWIST - WIDTH - SPACE - WIDTH / 2
n_jog  = TWIST - WIDTH / 2
p_down = TWIST + WIDTH / 2 + SPACE

box(METAL4, 0, track_a, p_up + WIDTH, track_a + WIDTH)
via_array(p_up, track_a)
box(METAL5, p_up, track_a, p_up + WIDTH, track_b + WIDTH)
box(METAL5, p_up, track_b, p_down + WIDTH, track_b + WIDTH)
via_array(p_down, track_b)
box(METAL4, p_down, track_b, LENGTH, track_b + WIDTH)

box(METAL4, 0, track_b, n_jog + WIDTH, track_b + WIDTH)
box(METAL4, n_jog, track_a, n_jog + WIDTH, track_b + WIDTH)
box(METAL4, n_jog, track_a, LENGTH, track_a + WIDTH)

port(50, "p", 0, track_a)
port(50, "n", 0, track_b)

#----- output -----------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/wire_seg.gds")
