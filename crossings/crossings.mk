#------------------------------------------------------------------------------
# crossings.mk   Block benches at the corners' crossings
#------------------------------------------------------------------------------
# Not part of CI: run once before the corners count as closed, and record the table.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_TABLE  := build/signoff/crossings/spec/table.md

.PHONY: crossings

crossings: rtl layout
	signoff run $(CROSSINGS_CONFIG) ; status=$$? ; \
	  echo "== $(CROSSINGS_TABLE)" ; cat $(CROSSINGS_TABLE) ; exit $$status
