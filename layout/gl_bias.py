#------------------------------------------------------------------------------
# gl_bias.py   Drawn input bias: precharge, input short, keepers
#------------------------------------------------------------------------------
import os
import pya

OUTPUT = "build/layout/gl_bias.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gl_bias")

POLY    = layout.layer(5, 0)
PSD     = layout.layer(14, 0)
METAL1  = layout.layer(8, 0)
METAL2  = layout.layer(10, 0)
NWELL   = layout.layer(31, 0)
PIN     = {METAL1: layout.layer(8, 2), METAL2: layout.layer(10, 2)}
TEXT    = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25)}


def device(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def both(layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    rect(layer, -x2, y1, -x1, y2)


def via(x, y):
    device("via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def poly_contact(x, y):
    device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def port(layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    top.shapes(PIN[layer]).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(TEXT[layer]).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


#----- floor plan --------------------------------------------------------------
# Mirrored about x = 0, ip on the left and in on the right. One well holds the
# PMOS row (keeper, precharge, short, precharge, keeper) and the inverters'
# PMOS at the ends; the inverters' NMOS stand below it, the rails outside.
EDGE       = 6.415     # cell half width
VDD_RAIL   = (2.5, 3.1)
VSS_RAIL   = (-3.2, -2.6)
GATE_ROW   = -0.4      # precharge and short gate contacts
EQB_ROW    = -0.82     # eqb, under the precharge gate contacts
INPUT_ROW  = -1.25     # inverter input contacts
NMOS_Y     = -2.2
KEEPER_Y   = 1.2
KEEPER_X   = 3.13      # keeper turned so that its source faces the precharge source
PRE_X      = 2.73
SHORT_X    = 1.52      # outer edge of each half of the input short
INVERTER_X = 6.08

# The four-finger short is split into two mirrored halves, ip-in-ip on the left
# and in-ip-in on the right, so that each input gets three diffusion strips.
# Each middle strip crosses to its own side on Metal2, ip above in.
IP_LINK_Y  = 0.85
IN_LINK_Y  = 0.35

#----- devices -----------------------------------------------------------------
for side, x in ((-1, -PRE_X), (1, PRE_X)):
    mirror = side > 0
    device("pmos", side * SHORT_X, 0, mirror, w="4u", l="0.13u", ng="2")
    device("pmos", x, 0, mirror, w="2u", l="0.13u", ng="1")
    device("pmos", side * KEEPER_X, KEEPER_Y, not mirror, w="0.15u", l="1u", ng="1")
    device("pmos", side * INVERTER_X, 0, mirror, w="1u", l="0.13u", ng="1")
    device("nmos", side * INVERTER_X, NMOS_Y, mirror, w="0.5u", l="0.13u", ng="1")

#----- wells, implant and taps -------------------------------------------------
rect(NWELL, -EDGE, -0.62, EDGE, 3.34)
rect(PSD, -6.26, -0.62, 6.26, 2.3)
device("ntap1", -1.0, VDD_RAIL[0], w="2u", l="0.6u")
device("ptap1", -1.0, VSS_RAIL[0], w="2u", l="0.6u")
port(METAL1, "vdd", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
port(METAL1, "vss", -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])

#----- supply straps -----------------------------------------------------------
both(METAL1, -2.66, 1.9, -2.5, VDD_RAIL[0])              # precharge sources
both(METAL1, -3.36, 1.4, -3.2, VDD_RAIL[0])              # keeper sources
both(METAL1, -6.01, 0.9, -5.85, VDD_RAIL[0])             # inverter PMOS sources
both(METAL1, -6.01, VSS_RAIL[1], -5.85, NMOS_Y + 0.1)    # inverter NMOS sources

# keeper gates tied to vdd
for x in (-4.0, 4.0):
    poly_contact(x, 1.7)
both(METAL1, -4.13, 1.62, -3.87, VDD_RAIL[0])

#----- inputs ip and in --------------------------------------------------------
# precharge drain and outer short strip as one plate, jumped to the keeper drain on Metal2
both(METAL1, -2.15, 0, -1.29, 2)
for x in (-4.72, -1.72, 1.72, 4.72):
    via(x, 1.35)
both(METAL1, -4.865, 1.2, -4.575, 1.55)                  # M1.d area at the keeper drain
port(METAL2, "ip", -4.865, 1.2, -1.575, 1.5)
port(METAL2, "in", 1.575, 1.2, 4.865, 1.5)

# short strips across the axis
for x in (-1.37, -0.35, 0.86):
    via(x, IP_LINK_Y)
    via(-x, IN_LINK_Y)
rect(METAL2, -1.515, IP_LINK_Y - 0.1, 1.005, IP_LINK_Y + 0.1)
rect(METAL2, -1.005, IN_LINK_Y - 0.1, 1.515, IN_LINK_Y + 0.1)

#----- gates -------------------------------------------------------------------
# poly from each gate down to its contact, the short's finger pairs joined
both(POLY, -2.39, GATE_ROW, -2.26, -0.1)
both(POLY, -1.18, GATE_ROW, -1.05, -0.1)
both(POLY, -0.67, GATE_ROW, -0.54, -0.1)
both(POLY, -1.18, GATE_ROW - 0.15, -0.54, GATE_ROW + 0.15)
both(POLY, -5.74, -1.52, -5.61, -0.1)
for x in (-2.325, -0.86, 0.86, 2.325):
    poly_contact(x, GATE_ROW)
for x in (-5.675, 5.675):
    poly_contact(x, INPUT_ROW)

# inverter outputs: PMOS and NMOS drains joined on Metal2
for x in (-5.42, 5.42):
    via(x, 0.5)
    via(x, NMOS_Y + 0.35)
both(METAL2, -5.52, NMOS_Y + 0.25, -5.32, 0.6)

# preb to both precharge gates
via(-2.325, GATE_ROW)
via(2.325, GATE_ROW)
both(METAL1, -2.575, GATE_ROW - 0.105, -2.075, GATE_ROW + 0.105)   # M1.d area
rect(METAL2, -5.52, GATE_ROW - 0.1, 2.47, GATE_ROW + 0.1)

# eqb to the short's gates
via(5.42, EQB_ROW)
rect(METAL1, -0.99, GATE_ROW - 0.08, 0.99, GATE_ROW + 0.08)
rect(METAL1, -0.08, EQB_ROW - 0.1, 0.08, GATE_ROW)
rect(METAL1, -0.08, EQB_ROW - 0.1, 5.565, EQB_ROW + 0.1)

# control inputs
port(METAL1, "pre", -EDGE, INPUT_ROW - 0.08, -5.545, INPUT_ROW + 0.08)
port(METAL1, "eq", 5.545, INPUT_ROW - 0.08, EDGE, INPUT_ROW + 0.08)

#----- output ------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
