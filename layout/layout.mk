#------------------------------------------------------------------------------
# layout.mk   Drawn cells, test structures and their pictures
#------------------------------------------------------------------------------
KLAYOUT          := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_DIR       := build/layout
LAYOUT_CELLS     := gl_bias gl_rx
STRUCTURES       := wire_seg gl_fork
DRAWN            := $(LAYOUT_CELLS) $(STRUCTURES)
PLOTS_DIR        := doc/plots

STRUCTURES_CONFIG := $(LAYOUT_DIR)/structures.toml
STRUCTURES_PORTS  := $(LAYOUT_DIR)/structures.spice

# the twist and the driver end of the tines, where the structures show
PLOT_WINDOW_wire_seg := 42,-0.5,58,6.1
PLOT_WINDOW_gl_fork  := -0.5,-0.5,8,3.2

.PHONY: layout structures structures-drc plots wiring

#----- draw -------------------------------------------------------------------
layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds) $(LAYOUT_CELLS:%=build/lvs/%.spice)

$(LAYOUT_DIR)/%.gds: layout/%.py
	$(KLAYOUT) -r $<

#----- LVS references ---------------------------------------------------------
# A drawn cell's schematic less its estimated wire loads (cw_ capacitors and
# their cwire parameter): the extracted layout carries its own wiring.
build/lvs/%.spice: ip/%.spice
	mkdir -p build/lvs
	grep -v -e '^cw_' -e '^\.param cwire' $< > $@

#----- extraction-only configuration ------------------------------------------
# Kept under build/ and out of signoff/: signoff's lvs refuses a schematic with
# no device, so the metal-only structures cannot be signed off; signoff extract
# still matches their ports and gives the capacitance netlist.
define STRUCTURES_TOML
kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells      = ["wire_seg", "gl_fork"]
layout     = "$(LAYOUT_DIR)/{cell}.gds"
schematic  = "$(STRUCTURES_PORTS)"
parasitics = "c"
endef

define STRUCTURES_SPICE
.subckt wire_seg p n vss
.ends wire_seg
.subckt gl_fork a b vss
.ends gl_fork
endef

$(LAYOUT_DIR):
	mkdir -p $@

$(STRUCTURES_CONFIG): layout/layout.mk | $(LAYOUT_DIR)
	$(file >$@,$(STRUCTURES_TOML))
	$(file >$(STRUCTURES_PORTS),$(STRUCTURES_SPICE))

#----- extract and print ------------------------------------------------------
structures: $(STRUCTURES:%=$(LAYOUT_DIR)/%.gds) $(STRUCTURES_CONFIG)
	rm -f $(STRUCTURES:%=build/extracted/%.spice)
	signoff extract $(STRUCTURES_CONFIG) $(STRUCTURES)
	python3 layout/extract_c.py --wire build/extracted/wire_seg.spice \
	  --fork build/extracted/gl_fork.spice

#----- wiring of the receiver's critical nets ---------------------------------
WIRING_NETS := xp xn yp yn rx_out rb clk_sa tail s sb

wiring: layout
	rm -f build/extracted/gl_rx.spice
	signoff extract signoff/rx_core.toml gl_rx
	python3 layout/wiring.py build/extracted/gl_rx.spice $(WIRING_NETS)

#----- kit DRC of the structures, one thread ----------------------------------
structures-drc: $(STRUCTURES:%=$(LAYOUT_DIR)/%.gds) $(STRUCTURES_CONFIG)
	signoff run $(STRUCTURES_CONFIG) --only drc

#----- pictures ---------------------------------------------------------------
plots: $(DRAWN:%=$(PLOTS_DIR)/%.png)

$(PLOTS_DIR)/%.png: $(LAYOUT_DIR)/%.gds layout/plot.py
	$(KLAYOUT) -rd cell=$* -rd out=$@ $(if $(PLOT_WINDOW_$*),-rd window=$(PLOT_WINDOW_$*)) \
	  -r layout/plot.py
