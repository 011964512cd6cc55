#------------------------------------------------------------------------------
# Makefile   Build, layout and sign-off of gomlink
#------------------------------------------------------------------------------
SHELL := /bin/bash
CONFIG ?= signoff/gomlink.toml
BENCH ?= link
CORNER ?= tt

.PHONY: all link test unit signoff sim logic-sweep clean
all: rtl layout

include rtl/build.mk
include layout/layout.mk
include crossings/crossings.mk

#----- while designing --------------------------------------------------------
link: rtl layout
	signoff sim $(CONFIG) link --corner tt

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

#----- long records on the model ----------------------------------------------
logic-sweep:
	sh bench/logic/sweep.sh

#----- tests and sign-off -----------------------------------------------------
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

test: rtl layout unit
	@set -e ; for cfg in signoff/*.toml ; do \
	  case $$cfg in *.limits.toml) continue ;; esac ; \
	  echo "== signoff run $$cfg" ; signoff run $$cfg ; done
	@echo "== signoff/pending (open rows)" ; cat signoff/pending

clean:
	rm -rf build
